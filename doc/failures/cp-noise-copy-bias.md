# cp: bench DC sweeps stopped by the noise copy's bias block

**Symptom.** With a sixth pump copy on the real bias block (and ring_tune on vp) for the `.noise` run, the cp bench at ff stopped in the DC sweep at code 0 with "Timestep too small" on one of the bias block's HBTs. The sweep left no vectors, and the code-0 figures printed empty while the run went on.

**Cause.** Every DC point solves the whole deck, the bias block's start-up and HBTs included, and at -40 °C that point did not converge from the previous code's solution. The bench tested only the value of Icp, and a missing vector passed that test.

**Fix.** The noise copy takes ibcp, ibgm and ibring from bench current sources, as the other copies do. The noise that reaches ibcp cancels at vp between bank A and the replica bank, and the real bias added 1.4 nV/√Hz at 1 MHz at ff in the separate noise deck. Each DC sweep now sets its current vectors to a scalar first and fails the run unless both hold all three points.

**Run.** cp bench at ff, before and after the change.
