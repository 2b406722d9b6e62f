# osc bench: band windows read inside the settling of a major band carry

**Symptom.** With a fixed 0.3 ns settle after each band step, the osc bench read 13.6 MHz a cell at tt on a ring for which the bench before it read 10.8 MHz. Range and overlap moved by less than 1%.

**Cause.** At a carry the bit inverters (sg13g2_inv_1) drive switch gates whose width grows with the bit, so the frequency settles for longer. In the code-27 curve the step from band 16 to band 15 turns on the 16-unit switches, and the two-period frequency read 23% high 0.1 ns after the edge, 5.6% high at 0.37 ns, 1.0% at 0.51 ns and within 0.02% only after 0.8 ns. Bit 3 (bands 23 and 7) settled in about 0.4 ns, bit 2 in 0.3 ns and bits 0 and 1 within 0.2 ns. The largest step per cell came from that one band-15 window. The earlier bench's 0.5 ns settle also read band 15 about 1% high.

**Fix.** The settle of each window is 0.1 ns plus 0.05 ns for each unit of the largest bit flipped at its edge (0.15 ns for bit 0, 0.9 ns for bit 4).

**Run.** signoff sim at tt of a scratch copy of the osc bench on the netlists of the earlier bench's run, with the two-period frequency taken after every crossing of the code-27 run's waveform.
