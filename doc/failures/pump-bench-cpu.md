# pump: first bench far over its CPU budget

The first pump bench spent about 3 CPU minutes at tt on the ring's gain run alone (65 ns with every ring load), and its first detector run (98 cycles of 5 ns) was stopped after 2.6 CPU minutes. Both decks gave `tran 5p STOP` or `tran 6p STOP 0 6p`. ngspice takes the smaller of the step and a fiftieth of the run as the largest step, so every quiet stretch of the detector runs was walked in 5 ps steps.

The detector runs now give a 20 ps largest step and let the truncation-error control place the edges, which took the same 497 ns run from about 150 to 60 CPU seconds. They also run fewer cycles, in three narrowing passes. The gain run keeps 6 ps steps, which the ring needs, and is cut to 36 ns in three 12 ns windows. Replacing the four spine lines by lumped capacitors saved only 5% (83 against 88 CPU seconds at tt), so the lines stay.

With the characterisation's five-band scan and a gain run that reads Kvp 12 ns after each vp step, the bench took 207, 210 and 263 CPU s at tt, ss and ff (signoff sim, schematic, reduced spine lines), against 180 s. The scan (53 to 82 s) and the gain run (68 to 96 s) are ring time, the three detector runs 54 to 57 s and the locked run 17 to 19 s. Every row was met at every corner.
