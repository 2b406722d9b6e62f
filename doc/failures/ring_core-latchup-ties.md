# ring_core: the tail sinks' upper corners lay over 20 um from a substrate tie

**Symptom.** A check of the kit's rule LU.b read part by part (the largest distance from any part of N+Activ outside NWell to a p+ substrate tie, 20 um) marked four regions of the drawn block, one in each stage, at the upper right corner of the second tail sink (at (26.369, -87.257), (-87.257, -26.37), (87.257, 26.369) and one more in the block's um). The kit's KLayout deck, which signoff runs, passed: its LU.b marks only an N+ region that touches no part of the ties' 20 um zone, and each sink touched one.

**Cause.** Each tail sink is one 22 um by 26 um finger array. Its ties stood low: one in the gap between the two sinks 8 um up, one left of the first sink 19 um up, and the Gm sink's tie right of the second sink 4 um up. The second sink's upper right corner was 21 um from the nearest of them.

**Fix.** Two more ties, each on Metal1 to the sinks' outer source columns: one in the gap between the sinks 18 um up, and one right of the second sink 18 um up, above the Gm sink's tie. Area, devices and LVS are unchanged; Magic's extraction moves the tail nodes' wiring capacitance to vss by 0.002 fF.

**Run.** `make layout`, then KLayout Region operations on build/gds/ring_core.gds, growing the ties in 0.25 um steps until they cover all N+Activ in PWell: every part lay within 21.25 um before and within 14.75 um after (a scratch script, not part of the project). The kit's run_drc.py with the latchup table, and `signoff run signoff/ring_core.toml --only drc,lvs`, pass on the new layout.
