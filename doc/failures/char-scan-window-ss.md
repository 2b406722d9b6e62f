# characterise: band scan window too short for band 4 at ss

**Symptom.** The pump bench at ss stopped in its band scan with "4 edges between 10.00 and 12.20 ns, need 5".

**Cause.** Band 4 runs near 1.9 GHz at ss, so a 2.2 ns window holds only four whole periods, one short of the five edges that a window's frequency needs.

**Fix.** The scan's windows are 3 ns long. The tuning run keeps 2.2 ns windows, because it reads only the bands near 2.8 and 3.2 GHz.

**Run.** signoff sim of the pump bench at ss (schematic, reduced spine lines). After the fix the model bench's scan at ss read all five bands, band 4 included.
