# osc bench: 125 C drift run stops on a time step too small

**Symptom.** At tt the osc bench stopped in its 125 C drift run with "Timestep too small", at 8.58 ns in xbias.xqp1 (a PTAT core HBT of the bias) with a 5 ps step cap, and, after the ring's next revision, at 0.41 ns in xring.xq0a1 (a ring pair HBT) with a 4 ps cap. The ss run, at 125 C throughout and at 5 ps, ran through.

**Cause.** Not found. The VBIC devices at 125 C stall the step control at some step caps, as in the earlier stall of the bench at 5 ps noted for ring_core.

**Fix.** The 125 C drift run caps its step at 3 ps. A 12 ns run of the same state at tt and 125 C ran through at 4 ps on the first ring and at 3 ps on the revised one (29 CPU s).

**Run.** signoff sim of the osc bench at tt, twice, and scratch decks of the 125 C drift run alone at tt with 4 and 3 ps caps.
