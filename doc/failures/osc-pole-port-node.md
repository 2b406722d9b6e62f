# osc bench: tail-pole run probes a node that does not exist

**Symptom.** The first run of the rewritten osc bench ended with "no such vector vrf" after the tail-pole run, and signoff voided the run.

**Cause.** The deck formed the filter voltage as v(xtune.sum) - v(xtune.sumf). The summing node is a port of ring_tune, so inside the instance it is the top-level net sum and no node xtune.sum exists. ngspice rejected the expression and went on, so the later runs still printed figures.

**Fix.** The filter voltage is v(sum) - v(xtune.sumf). osc_post.py fails when the vector is missing from osc_pole.dat.

**Run.** signoff sim of a scratch copy of the osc bench at tt.
