# ring_core: the drawn ring's low bands at ff, unclamped and above 2.7 GHz

**Symptom.** On the drawn ring's extracted netlist with fast devices at -40 °C, band 0 at tail code 3 ran at 2.743 GHz (2.768 GHz at 125 °C), over the 2.7 GHz of range_low, and the 2.8 GHz channel fell in band 2, where the ring's frequency has its minimum at vref. With the pump forced at the trim's code 3, vp stood at 1.5565 V and 1.0685 V and the ring read 2.8432 GHz and 2.8558 GHz, a count difference of -9, so the trim failed (drawn bench, the first run of the extracted netlist at ff). Every other bench passed, because they simulate the schematic with the drawn wiring lumped per net, which ran band 0 at ff at 2.515 GHz and put the channel in band 6.

**Why the lumped view ran slow.** Two errors of the lumped view, each found by swapping one group of devices or capacitors between it and the extracted netlist at ff, band 0, code 3:

| Change to the lumped view | band 0 at ff |
|---|---|
| lumped view as it was | 2.515 GHz |
| extracted netlist | 2.743 GHz |
| both without wiring: schematic, extracted | 2.831, 3.246 GHz |
| the schematic's tail sinks replaced by the extraction's | 3.177 GHz |
| kit transistors one instance a finger with pre_layout=0, and ring-to-switch-node capacitors kept between their nets | 2.743 GHz (band 31 at ss: 3.452 GHz against 3.493 GHz extracted) |

The kit's transistor model adds an estimate of the layout's overlap and fringe capacitance unless pre_layout=0, which the extraction sets, so the lumped view counted the wiring twice. A many-finger device written as one instance with ng carries about three times the gate resistance of the extraction's one instance a finger (at 1 GHz the tail sink's drain current lags its gate as if by 3.9 pF against 1.45 pF), and the tails' gate line then follows the tail node's swing. A capacitor between a ring node and one of its own band switch nodes was lumped to ground on both nets, which counts it twice while the bit is open, when the switch node follows the ring node: band 31 ran 5% slow. layout/lump_wiring.py now writes the schematic's kit transistors as the extraction does (one finger an instance with the kit's junction estimate shared out, m, pre_layout=0) and keeps those capacitors between their nets.

**Cause.** Frequency follows the tail current only while the swing is clamped. At -40 °C the clamp diode's Vbe (0.91 V at 1 mA at ff, 0.88 V at tt) reaches the load's I·R at code 15, so in the heavily loaded bands the swing settles at about I·R and a change of tail current moves the zero crossings little. Below vref the smaller swing also lowers the HBTs' junction capacitance, so the frequency rose on both sides. The fast devices put the 2.8 GHz channel into exactly those bands. Band 0 was above 2.7 GHz because the extracted ring runs its low bands 9% faster than the lumped view that the bank was sized on.

**Fix.** The collector loads are 1.5 µm long (about 305 Ω, 1.13 times), so I·R stays above the clamp's Vbe at -40 °C over the trim's swing. The bank's small bits are longer by the share of their step that their switch node's wiring takes (bit 0 by 15%, bit 1 by 9%, bit 2 by 6%, bit 3 by 4%), so the drawn bank steps stay binary: the carry from band 23 to 24 had been about two steps of bit 0, which had held the least overlap of the extracted ring at tt to 24%. The trim forces the pump at code 1 rather than 3, so vp moves by about ±0.12 V. At ff the ring's frequency against vp still bends over ±0.25 V, so the chord that code 3 read was 0.72 of the slope at vref and the trimmed loop ran at 5.87 MHz; at code 1 the chord is 0.95 of the slope and the loop runs at 4.16 MHz.

The extracted netlist read the figures below in short ring runs (gear, 2 ps, the last 12 periods of an 18 ns run).

| Ring | band 0, code 3, ff at 125 °C | band 31, code 27, ss | f at vref -0.25, -0.05, 0, +0.05, +0.25 V, ff, band 8 or 9 (GHz) |
|---|---|---|---|
| loads 1.3 µm, bank as drawn | 2.768 GHz | 3.493 GHz | band 2: 2.860, -, 2.807, -, 2.862 |
| loads 1.46 µm | 2.675 GHz | 3.396 GHz | band 6: 2.669, 2.656, 2.674, 2.695, 2.764 (not monotonic) |
| loads 1.535 µm | 2.636 GHz | 3.337 GHz, periods in a five-cycle pattern of ±2 ps | band 8: 2.678, 2.751, 2.780, 2.807, 2.886 (lumped view) |
| loads 1.5 µm, compensated bank | 2.624 GHz | 3.366 GHz | band 9: 2.733, 2.792, 2.822, 2.850, 2.934 |
| loads 1.46 µm, compensated bank 8% larger | 2.550 GHz | 3.380 GHz | band 6 as above, not monotonic |
| loads of rhigh, 290 Ω at 27 °C | 3.167 GHz | 3.491 GHz | not run |
| switches 0.8 times, loads 1.46 µm | 2.724 GHz | 3.417 GHz | not run |

Larger loads slow the top band at ss and 125 °C as fast as they lower band 0, so the loads cannot go past about 1.5 µm while band 31 keeps 3.3 GHz there. A load of rhigh, whose resistance falls 2300 ppm/K, would raise I·R at -40 °C without slowing the top band at 125 °C, but fast devices at 125 °C then ran band 0 far above 2.7 GHz.

The drawn bench read the trim at N = 28 below, on the extracted netlist of the drawn fix (loads 1.5 µm, compensated bank).

| Figure | ff, trim at code 3 | ff, code 1 | ff at 125 °C, code 3 | ff at 125 °C, code 1 |
|---|---|---|---|---|
| band 0 at code 3 | 2.487 GHz | 2.487 GHz | 2.621 GHz | 2.621 GHz |
| kept band | 9 | 9 | 3 | 3 |
| vp up, down | 1.557, 1.069 V | 1.435, 1.190 V | 1.564, 1.061 V | 1.438, 1.187 V |
| count difference, code | 144, 23 | 95, 17 | 232, 14 | 117, 14 |
| Kvp, chord and slope at vref | 0.411, 0.571 GHz/V | 0.546, 0.572 GHz/V | 0.646, 0.649 GHz/V | 0.654, 0.652 GHz/V |
| proportional bandwidth after the trim | 5.87 MHz | 4.16 MHz | 4.05 MHz | 4.07 MHz |

**Run.** Short ring runs of the drawn bench's deck on the extracted netlist and on the lumped view, made while designing; the drawn bench at ff and at ff and 125 °C before and after the fix; the osc bench at tt, ss and ff on the lumped view of the fix.
