# loop bench: settling run stopped on the reference's third falling edge

**Symptom.** The first settling run (fitted ring, logic in d_cosim) stopped at 27.0 ns with "Timestep too small ... trouble with node vddl#branch". Moving the reference's fall time moved the stop with it; Gear integration, KLU, rshunt and a 4 ps step cap each passed one trial and failed the next.

**Cause.** The stop needs both the pulse source's breakpoint at the reference edge and the logic in d_cosim: with static DAC lines in place of the logic the same deck ran through, and a reference period of 10.001 ns, which moves the breakpoints off the logic's event times, ran through too. The mechanism inside ngspice's event scheduler was not traced.

**Fix.** The loop bench's reference is a smooth clock without breakpoints, a tanh of a sine with edges near 80 ps from 50 ohm, gated on in its low half. Its phase step for the ten-cycle run is applied in the low half too.

**Run.** Settling deck at tt, 40 ns, with each variant above.
