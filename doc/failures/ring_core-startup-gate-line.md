# ring_core: the start-up kick on the filtered tail gate line

**Symptom.** Started from its operating point with a kick, the ring at band 31 and code 27 ran 3.775 GHz at 2 ns and 3.664 GHz settled at tt, with a time constant near 125 ns. The osc bench read its figures inside this transient.

**Cause.** When the ring starts to oscillate, the mean voltages of the tail and follower-output nodes move. The gate-drain capacitance of the wide tail and follower sinks carries that step onto their common gate line, which sat behind the mirror's 5 kohm filter resistor with about 20 pF on it, and the line then relaxed with that RC. A first repair that moved the filter to the PMOS gate line, leaving the tail gate line on a 0.2 mA diode, still relaxed with about 8 ns (1/gm of the diode against 12 pF of gates): the ring settled to 0.1% at about 24 ns. The ring's frequency moves about 0.4% for each mV on that line.

**Fix.** The DAC current is filtered on the PMOS mirror's gate line (XRF, XCF1, XCF2; 5 kohm and 20 pF, pole near 1.6 MHz as before), where nothing switches. The copy into the tail diode is 4:1 (0.8 mA), so the tail gate line is a diode whose gm absorbs the kick in about 2 ns. The ring settles to 0.1% in 9 to 12 ns at tt, ss and ff.

**Run.** Ring runs of the osc bench's deck, band 31 code 27 and band 0 code 3, 16 to 60 ns, at tt, ss and ff, made while designing; the osc bench prints osc.startup_ns.
