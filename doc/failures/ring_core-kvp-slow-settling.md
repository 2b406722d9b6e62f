# ring_core: the frequency follows a vp step in two parts

**Symptom.** With vp held 20 ns a level at band 22 and tt, the gain read from windows opening 5, 7.5, 10, 12.5, 15 and 17.5 ns after each step was 0.390, 0.488, 0.536, 0.560, 0.571 and 0.577 GHz/V, still rising slowly at 80 ns. The pump bench and the loop bench's ring characterisation read their gain 5 ns after the step and so under-read it by about 20%, which put the pump code four to five codes high and made the ten-cycle loop on transistors correct a phase step faster than the model.

**Cause.** About three quarters of the change arrives within a few ns; the rest follows with time constants of 5 to 100 ns. A copy of the Gm alone settles well within 1 ns, so the slow part lies inside the ring. It was not traced further.

**Fix.** Both benches read the gain 12.5 ns after each step, within 2 to 4% of the settled value. The slow part stays in the ring and is not in the fitted ring or the model: the proportional path should reach its gain within a few ns, well inside the loop's 4 MHz (pending, ring_core-kvp-lag).

**Run.** Pump bench at tt, ss and ff with 5 ns and 12.5 ns reads; a ring deck at tt, band 22, with 20 ns vp levels.
