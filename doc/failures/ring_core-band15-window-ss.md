# ring_core: band 15 reads high after the major carry at ss

**Symptom.** The ss tuning curves gave 9.57 MHz a cell at band 15, against 4.00 MHz at band 14 and 3.88 MHz at band 16, and the code-27 curve fell from band 15 to band 16.

**Cause.** The range decks read every band window 0.5 ns after its band step. In the code-27 curve band 15 follows band 16, so every bit flips and the 16-unit switches turn on. At ss the two-period frequency after that step read 21% high at 0.28 ns, 5.0% at 0.59 ns, 0.45% at 0.97 ns and 0.10% at 1.39 ns, settling at 2.3908 GHz. The window read 2.5213 GHz, 5.5% high. The code-3 curve, which enters band 16 from band 15, reads band 16 high by the same cause, so band 16 looked small. The ring itself steps evenly there: with the settled value, band 15 gives 4.13 MHz a cell, and the largest step at ss is 6.05 MHz at band 31.

**Fix.** The range decks now wait 0.15 ns plus 0.05 ns for each unit of the largest bit flipped (0.95 ns at the major carry), as the osc bench does. At ss this still leaves band 15 about 0.45% high, so a read that must hold 0.1% needs about 1.4 ns after that carry.

**Run.** A carry deck (osc-bench loads, code 27, band 16 for 16 ns after the kick, then band 15 for 8 ns) at ss, two-period frequencies after the step, 64 CPU s. The 9.57 MHz came from the range decks' earlier runs at ss with the fixed 0.5 ns settle.
