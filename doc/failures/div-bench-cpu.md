# div: testbench too long for a row at every corner

**Symptom.** With the keeper in div78 the div testbench ran at tt and -40 °C and took 327 CPU s, against about 3 CPU minutes for a testbench whose rows rerun it at every corner's process and supply at -40 °C.

**Cause.** It simulated about 182 ns of the whole chain at a 3 ps step cap: two 45.2 ns ratio runs, and ten range points from 1.5 to 5 GHz of 25.3 input cycles each. The step cap is set by the CML stages, so the time is spent in nanoseconds simulated.

**Fix.** The ratio runs read three div edges from 1.5 ns on and stop at 33.2 ns. The range holds the points 2.2, 2.8, 3.2, 3.6 and 4.0 GHz, and the 2.8 and 3.2 GHz points are read from the ratio runs, so three short runs remain. The chain now simulates about 91 ns, which takes 148 CPU s at tt, 173 at ss and 136 at ff, all at -40 °C, and 117 at tt at 27 °C and 119 at ss at 125 °C. A range that does not hold 3.2 GHz stops the run, because a zero fmin_ghz would pass its maximum.

**Run.** div through signoff sim at tt at -40 °C before the cut (327 CPU s), and at the five cases above after it.
