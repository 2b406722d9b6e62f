# ring_tune: tail pole leaves 1 to 2 MHz at ss

**Symptom.** The loop bench read the DAC filter's pole at 1.12 MHz at tt, 0.78 MHz at ss and 1.45 MHz at ff, against the specification's 1 to 2 MHz.

**Cause.** The pole is 1/(2 pi C (RF + 1/gm)), and the summing diode's 1/gm (1.48 kohm at tt, 1.90 kohm at ss, 1.21 kohm at ff at code 15) sat beside only 4.9 kohm of XRF with 20 pF. The passives also move together with the corner: rppd and cmim are both 10% high at wcs and 10% low at bcs, so RC alone changes by a factor of 0.65 from ff to ss. A pole within 1.3 to 1.7 MHz at every corner is therefore out of reach with rppd and cmim.

**Fix.** XRF was raised to 9.7 kohm and the cap cut to 7.8 pF, and both mirror devices were degenerated (1.5 kohm on XMPS, a quarter of it on XMPM). The diode's share of the resistance falls from about 30% to 12%, and the degeneration halves the copy's gain for the filter's noise, so the larger XRF adds no tail noise. The pole is placed so that ss and ff keep about the same margin to the limits. When the tail diode and its copy were later doubled for a faster tail gate line, XRSM was halved with the copy and XCF cut to 7.4 pF, because the wider copy adds about 0.45 pF of gate to the filter node.

**Run.** AC analysis of ring_tune with ring_core and bias at the operating point (code 15), tt, ss and ff: 1.46, 1.17 and 1.82 MHz. After the doubling: 1.47, 1.18 and 1.82 MHz.
