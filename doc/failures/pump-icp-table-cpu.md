# pump: forced current of every code too slow to read

**Symptom.** The first deck for the pump code read the idle, UP and DN currents of all 32 codes, with the real bias, the pump forced through the PFD and vp held at Vcm, and took 94 CPU s at tt for 98 operating points. A single dc sweep of one select source that stepped the code and force state in turn was no faster (108 CPU s).

**Cause.** No point converges by plain Newton iteration, even from the point before it. Every operating point ends in dynamic gmin stepping at about 1.1 CPU s, and a dc sweep falls back to the same stepping at each point. The PFD's flip-flops add to it. Without them the stepping came at fewer points.

**Fix.** The trim forces the pump at trim code 3 alone, so the first run reads Rp (two points at code 15, idle) and the three states at code 3, and a second run after the gain run reads the codes that the trim sets, as a check of the landed Icp·Rp·Kvp. The two take about 13 CPU s together.

**Run.** Scratch bench icp at tt (all codes by alter and op, then by one dc sweep), then the same deck at codes 3, 14, 15, 17, 18 and 19 (24 CPU s for 20 points).
