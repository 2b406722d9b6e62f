# loop bench: the ten cycles on transistors start off their lock

**Symptom.** In the first ten-cycle runs the phase error at the second reference edge was 29 ps (tt) and 67 ps (ss) more negative than at the first, where the reference had been placed at the settling run's final phase. With the step after the third edge, ss read a residual of -70% and a model difference of 119%, while tt, already recovered, read 7.9% and 25%.

**Cause.** The ring starts from a kick and runs about 0.9% fast for its first 10 ns (3.229 GHz against 3.200 GHz at tt), so the first divider period is short. The loop then takes several cycles to pull the phase back, and a step after the third edge lands on that recovery.

**Fix, partial.** The step comes after the fifth reference edge. The phase still drifts through the ten cycles after it, by 20 to 50 ps, because the tail filter also starts at the preset word's whole code while the modulator averages its fraction, and the run has no twin without the step to subtract (which would double its CPU time). With the step after edge 5 the residual reads 45.6% at tt, 67.1% (an overshoot) at ss and 74.3% at ff, and the model difference 35.9%, 130.8% and 67.5%. A start with the tail filter at the mean code remains to be built (pending, lock_correction and model_agreement).

**Run.** Loop bench at tt and ss with the step after edge 3, then at tt, ss and ff with it after edge 5 (`signoff sim`).
