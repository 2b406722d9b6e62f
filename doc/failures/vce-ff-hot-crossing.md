# vce: transient stops at ff and 125 °C

**Symptom.** The vce bench at ff with 125 °C (2.625 V) stops with "Timestep too small" between 0.19 and 0.62 ns, during or just after the ring's start-up kick. The device named moves with the deck: a stage-0 or stage-2 pair HBT or a clamp of ring_core, or the input follower of the first dummy (xtop.xdummy1.xqep) or of the first divider (xtop.xdiv1.xqep). tt, ss, ff and ss at -40 °C run through.

**Cause.** Not found. The stop comes with the old dummy and bias as with the new ones (0.48 ns on the clamp xd0n with the old dummy, 0.62 ns on the dummy follower with the new one, same deck otherwise), and on the first form of the deck (reference edge at 1 ns, no reset on the detector) it did not go away with a 4 ps step cap, a slower kick (50 ps edges) or gear integration. Without KLU it stops the same way, at 0.48 ns on the divider follower.

**Fix.** None yet. The bench fails at this crossing, as a check that cannot run must. Its rows run at tt, ss and ff, where it completes.

**Run.** vce bench at ff with `--at temp=125`; copies of its deck run by hand with the old and the new dummy, a 4 ps cap, a slower kick and gear.
