# noise: device contributions short of the total

**Symptom.** The stage-0 noise current at p0 (ring_core, ring_tune and bias at the balanced operating point, tt) failed the bench's own check that the per-device densities add to the output density within 1%: they came to 98.0 to 99.8% of it over 1 kHz to 100 MHz.

**Cause.** Each kit HBT is a subcircuit holding the transistor and two resistors (rsub, rt), and each cap_cmim holds a series resistor. Their noise vectors share the instance's path, so the listing's reader kept only the last element of each HBT.

**Fix.** The reader adds the powers of every element under one instance path, and leaves out the single-source vectors (_flicker, _ic, _body and the like) that a device total already holds. The sums then agree within 0.01% in the node, tail and vp runs.

**Run.** `.noise` of v(p0) with a current into p0 at tt (1.0 CPU s), and the tail and vp runs at tt.
