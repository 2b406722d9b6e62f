# osc: the ring loses its tail headroom at slow and cold

**Symptom.** The osc bench at ss with -40 °C (2.375 V) stopped after 110 CPU s with "no clean oscillation in the window of band 27 at code 27". The ring ran at 3.196 GHz in band 31 at code 27, and the bench's windows are sized for a curve that reaches 3.25 GHz there. A copy of the deck with wider windows (periods from 1/1.4 GHz to 1/2.9 GHz) ran through and gave a lowest frequency of 1.546 GHz, a highest of 3.197 GHz and an overlap of -130%, so range_high and band_overlap are both missed. The tail pole (1.258 MHz) and the start-up (7.25 ns) held. Codes 3 to 27 moved band 0 by only 0.85% (1.546 to 1.559 GHz) and band 31 by 3.4%, against about 4.5% at every locked corner, so adjacent bands no longer touch.

**Cause.** The ring's stack leaves too little voltage for the tail sinks at 2.375 V and -40 °C. The swing, the follower's Vbe and the pair's Vbe all sit above the tail, and each Vbe grows as the temperature falls. From 125 °C to -40 °C at 2.375 V the tail node fell by about 0.2 V in the runs below. In band 0 the tail node averaged 0.34 V at code 3 and 0.32 V at code 27, with minima of 0.16 V and 0.14 V, so the 637/1 µm sinks spend much of each cycle out of saturation and the ring's current follows the tail voltage rather than the DAC. Three short runs of the same netlist separate the causes. At -40 °C with VDDA raised to 2.625 V the tail rose to 0.54 and 0.51 V, and the same code step moved band 0 by 3.4%. At 125 °C and 2.375 V it moved band 0 by 4.2% with the tail at 0.55 and 0.51 V. With tt MOS models at -40 °C and 2.375 V it still moved only 0.85%, so the sinks' threshold does not matter, as expected when their saturation voltage is set by their current and size. The top of the range also carries the ring's positive drift (299 ppm/K here). The locked ss corner sits at 125 °C, where the ring is fastest, so no locked corner pairs the slow process with the ring's slow temperature.

**Fix proposed.** Give the tail about 0.2 V more at cold. The candidates are a smaller clamped swing (the clamp is one Vbe, which grows at cold), a lower follower shift, or tail sinks with a lower saturation voltage (wider, with the DAC mirror scaled to match). The top band must also gain at least 3.3% at ss and -40 °C (3.197 GHz against 3.3 GHz), which the recovered headroom may give in part. The osc bench's windows must cover this corner, and the case should be kept as a row with `at = {temp = [-40]}` on range_low, range_high and band_overlap.

**Run.** osc bench through signoff sim at ss with `--at temp=-40` (110 CPU s, stopped). A copy of its deck with wider windows, run by hand at the same corner, and osc_post.py on its output (349 CPU s). Eight 14 ns runs of the deck's netlist in band 0, at codes 3 and 27 for each of ss at -40 °C, ss at -40 °C and 2.625 V, tt MOS at -40 °C, and ss at 125 °C (22 to 28 CPU s each).
