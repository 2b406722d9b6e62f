# pump: gain run stopped at ss with a 6 ps largest step

**Symptom.** With its largest step raised from 5 to 6 ps, which is still 50 steps a cycle at 3.3 GHz, the gain run stopped at ss 0.57 ns after its start with "Timestep too small" in a ring HBT (xring.xq0a1). The same deck ran at tt and ff, and the band scan at ss, at 5 ps, ran through.

**Cause.** The failure comes in the ring's start from its operating point, within 0.4 ns of the kick, where a 6 ps step is too coarse for the first edges at ss. A first step of 1 ps with the same 6 ps limit failed at the same point, so only the limit matters.

**Fix.** The gain run keeps ring_char's 5 ps step. Its time is cut by reading three windows a band instead of four.

**Run.** The pump bench at ss, then its gain deck cut to 2 ns and run by hand at 6 ps, at a 1 ps first step with a 6 ps limit, and at 5 ps.

The gain run has since capped its step at 3 ps (pump-gain-step-3ps).
