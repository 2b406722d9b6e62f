# ring_core: an off pair sees two Vbe, above the kit's vce_max

**Symptom.** The kit's warnings (option warn=1) and the ring's node voltages give an off pair HBT about 2.0 to 2.1 V collector to emitter at tt and ff, and a follower about 1.9 to 2.1 V, against the kit's vce_max of 1.6 V for npn13G2.

**Cause.** The off device's collector sits at the supply, and its tail is one follower Vbe and one pair Vbe below the other stage output's top, which is also at the supply: Vce is about 2 Vbe whatever the supply, current or load. A follower sees the clamped swing plus one Vbe when its base is low. Both grow at -40 C, where Vbe is largest.

**Fix (not made).** A cascode on each pair holds the pair's collector about one Vbe below a bias line; it fits only if the swing at the cascode's collector stays below about 0.8 V, while the clamp sets it at one Vbe (0.72 to 1.0 V over the corners), so the clamp level or the tuning scheme must change with it. The followers need a collector rail below the supply. This is left open (signoff/pending), and the osc bench prints the largest Vce for the project's row ring_vce.

**Run.** Ring runs at tt, ss and ff, made while designing; osc bench, osc.vce_max_v.
