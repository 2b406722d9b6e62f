# ring_core: an off band switch conducts on the negative swing of its node

**Symptom.** The node between an open bank capacitor and its switch follows the ring node's swing, about ±0.6 V at ff. Left floating it self-biased near 0.15 to 0.29 V, and with the rhigh resistor to vss that was tried first (ring_core: open band-switch nodes drift the ring after a band change, and the fix is held back) it sat near 0.06 V and swung from -0.54 to +0.64 V. The band_settle bench read 267 and 219 ppm at ff against 50 ppm with the nodes floating.

**Cause.** Below vss the drain of the off sg13_lv_nmos becomes its source. The bit-4 switch (w = 9.12 µm, gate at 0 V, ff, -40 °C) conducts 16 µA at -0.36 V, 65 µA at -0.42 V and 380 µA at -0.54 V, so the open capacitor is partly switched in at every negative peak. The rectified current pumps a floating node, and the band step depends on the swing. A resistor to vss cures the pumping and deepens the conduction, and a resistor to the bit line holds the node at vddl plus the swing, past the lv device's limits.

**Fix.** Each open switch node is held near 0.67 V through a long rhigh resistor from a bias line of its own bit, so the coupled swing stays above vss. The line is driven by an sg13g2_inv_2 from the switch gate and divided to about 0.56 of vddl, so it is high only while the bit is open and falls to vss with its nodes when the bit closes. The sizes are listed below.

| bits | divider (kohm) | line source (kohm) | node resistor (kohm) | open line current at 1.2 V |
|---|---|---|---|---|
| 0 to 2 | 8 and 10, rhigh w = 0.5 µm | 4.4 | 30 | 67 µA |
| 3 and 4 | 4 and 5, rhigh w = 1 µm | 2.2 | 15 | 133 µA |

Each line carries an estimated 36 fF of wire along its eight bank columns. The node resistors keep the values of the resistor-to-vss fix, because a smaller one loads bit 0's step with its own plate capacitance.

**Figures.** Schematic, band_settle bench at ff (`make band-settle`) and with slow devices at -40 °C, with the fix.

| figure | ff | ss, -40 °C |
|---|---|---|
| largest deviation from 20 to 150 ns after 15 to 16 and 16 to 15 | 30.7 and 8.6 ppm | 2.8 and 3.1 ppm |
| deviation 5 ns after the changes | -254.6 and -25.2 ppm | +25.4 and +96.3 ppm |
| lowest open node, bit 4 (band 16) | +0.042 V (xn04) | -0.113 V (xp24) |
| lowest open node, bits 0 to 3 (band 15) | +0.146 to +0.258 V | -0.012 to +0.172 V |

The bench reads each open node from 5 ns after the change that opened it. Bit 4's lowest comes at 5.2 ns, while its line still charges from vss, and its nodes stay above +0.08 V from 20 ns and above +0.107 V from 40 ns after the change (ss, -40 °C). In the first 5 ns every newly opened node starts at vss and swings below it, so its switch still conducts briefly after each change.

The read 5 ns after the change to band 16 is larger than with the resistor to vss (84 ppm), because bit 4's line charges its eight nodes, about 1 pF, through the line source and the 15 kohm resistors (about 4 ns), on top of the HBTs' self-heating. It decays to -30.7 ppm by 20 ns and under 5 ppm by 40 ns.

The osc bench's figures with the fix are listed below against the release's (the osc table of the README's Section 3). Every osc row is met at every corner.

| figure | tt | ss | ff | before, tt / ss / ff |
|---|---|---|---|---|
| lowest and highest frequency (GHz) | 2.023, 4.035 | 1.721, 3.413 | 2.483, 4.873 | 2.024, 3.991 / 1.722, 3.374 / 2.484, 4.820 |
| least band overlap | 36.4% | 42.4% | 34.2% | 34.9% / 39.3% / 34.7% |
| Δf per cell, largest band | 7.13 MHz | 6.17 MHz | 8.45 MHz | 7.2 / 6.0 / 8.7 MHz |
| Kvp 20 ns after the vp step | 0.519 GHz/V | 0.640 GHz/V | 0.539 GHz/V | 0.56 / 0.67 / 0.56 GHz/V |
| tail pole | 1.46 MHz | 1.18 MHz | 1.82 MHz | 1.46 / 1.18 / 1.82 MHz |
| start-up | 7.2 ns | 8.0 ns | 6.3 ns | 6.5 / 6.9 / 6.0 ns |
| drift at a fixed code | 329 ppm/K | 349 ppm/K | 329 ppm/K | 316 / 329 / 334 ppm/K |

The resistors load the open capacitors, so the top band rises by about 1% and Kvp falls by 4 to 7%. The model bench's bandwidth at ff fell to 3.45 MHz (3.58 MHz before), 0.05 MHz above bandwidth_stretch's floor. With slow devices at -40 °C the range bench read 1.546 GHz, 3.229 GHz and -162.6% overlap (1.55 GHz, 3.197 GHz and -100% before), so range_high_cold and band_overlap_cold stay missed for the tail headroom of the ring.

**Run.** `make band-settle` (signoff sim of the band_settle bench at ff, 1517 CPU s, run to 350 ns), the band_settle bench at ss and -40 °C (1401 CPU s, run to 360 ns, because at 350 ns its last read lacked an edge), the osc bench at tt, ss and ff and the range bench at ss and -40 °C (444.5 CPU s), on the working tree of the commit that adds the fix.
