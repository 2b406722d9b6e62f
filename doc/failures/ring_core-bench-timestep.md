# ring_core: oscillator transient aborted at a 6 ps step limit

**Symptom.** The osc bench stopped at 0.94 ns of its code-3 transient with "Timestep too small" on an aux_buf HBT. The same deck at code 15, or with a 5 ps or smaller step limit, ran through.

**Cause.** Not fully found. The VBIC self-heating node reports a NaN at the operating point and the step control fails soon after the ring starts at a 6 ps step limit. An .ic on the ring's followers also made the operating point fail on some variants.

**Fix.** The bench runs with a 4 ps step limit, about 75 steps a cycle at 3.3 GHz (5 ps also ran, but a later 125 C run with 5 ps stalled in the bias block), and starts the ring with a 0.1 ns current kick out of one ring node in place of an .ic.

**Run.** signoff sim of the osc bench at tt, then plain ngspice of its run deck.

**Again, with band steps after a 40 ns pre-roll.** The rewritten osc bench stalled at tt and ss at 39.97 ns, the first band step, in a cml_div2 HBT (xdiv.xqmh2), with a 4 ps cap; wider band-bit edges (100 ps) stalled the same way. With a 3 ps cap, as the divider bench uses, the first 52 ns ran through at tt (147 CPU s). The bench now caps every transient at 3 ps.
