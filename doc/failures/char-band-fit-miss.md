# characterise: band scan's fit missed the 3.2 GHz band by 1%

**Symptom.** At tt the characterisation chose band 22 for N = 32 from its scan, found 3.1468 GHz there at code 15 with 5.5 MHz a cell, needed code 24.7, and had to repeat its whole tuning run (about 100 ns of ring with every load) at band 23, which then needed code 13.1.

**Cause.** The scan read bands 16, 4 and 28, and the quadratic in 1/f through them put band 22 at 3.1795 GHz, 1.0% above the 3.1464 GHz that the tuning run found at vp = vcm. The scan's windows also closed at the next band switch, so their last period spanned the switch's edge.

**Fix.** The scan reads five bands (16, 4, 10, 22, 28) with a cubic in 1/f, and every window closes 0.3 ns before the next band or vp change.

**Run.** The model bench at tt through signoff sim (schematic, reduced spine lines) before the fix. After the fix the model bench chose band 23 for N = 32 from its scan at tt (code 13.06 needed), band 30 at ss (12.39) and band 12 at ff (18.55), each without a second tuning run.
