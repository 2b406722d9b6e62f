# range: a 3 ns window held four edges of band 0 at slow and cold

**Symptom.** The range bench at ss and -40 °C stopped with "4 edges between 11.70 and 14.70 ns, need 5" and gave no figure.

**Cause.** Band 0 at code 3 runs at 1.546 GHz there (a 0.647 ns period), so a 3 ns window holds four or five edges depending on where the first one falls. The bench reads a band from at least four whole periods.

**Fix.** Every window is 4 ns, which holds five edges down to 1.3 GHz (a test). The run then reads 1.546 and 3.197 GHz and an overlap of -100%, so range_high_cold and band_overlap_cold are missed at ss and -40 °C, and the bench takes 442 CPU s there with other runs sharing the machine.

**Run.** signoff sim of the range bench at ss and -40 °C, before and after (about 300 CPU s each).
