# osc bench: Kvp read 3 ns after its step

**Symptom.** The CI run of the osc bench printed Kvp 0.459 GHz/V at tt, where the same bench read 0.520 GHz/V a run earlier.

**Cause.** The Kvp run keeps the pre-roll length tp of the run before it. When the code-3 run's pre-roll grew from 16 to 18 ns (so that eight periods at 1.77 GHz fit before the first band step at ss), the vp step moved to 18 ns while the Kvp run still read its high-vp frequency from 21 ns, 3 ns after the step instead of 5, inside the step's transient.

**Fix.** The Kvp run sets tp = 16 ns itself.

**Run.** .ci/run on a clean clone (osc at tt, ss and ff), then signoff sim of the osc bench at tt.
