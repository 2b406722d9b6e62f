# osc bench: tail-pole decay not first order in its first 20 ns

**Symptom.** osc_post.py stopped at tt with "the decay is not first order: 116.4 ns in the first half of the fit, 109.4 ns in the second", fitting the filter voltage from 10 to 60 ns after a code step from 15 to 19.

**Cause.** The filter voltage of the ring_tune with degenerated mirrors first grows for about 8 ns after the step and then decays with a time constant that falls from 132 ns (8 to 14 ns) to 114.5 ns (20 to 26 ns) and 109.0 ns (56 to 62 ns). A faster second part rides on the RC decay for about 20 ns. Its source was not traced.

**Fix.** The fit runs from 30 to 90 ns after the step, where the halves agree within 3%, and the run lasts 92 ns after the step.

**Run.** signoff sim of the osc bench at tt, and sliding 6 ns fits of its osc_pole.dat.
