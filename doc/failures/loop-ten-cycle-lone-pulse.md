# loop bench: the lone reference pulse moved the ring's first full count

**Symptom.** At tt the ten cycles began 643.9 ps off lock. The first full divider edge came at 10.574 ns, where the start run had found it at 11.210 ns, so the reference was placed two ring cycles late and the loop spent the whole run pulling in (step_residual_pct 463.3, step_error_pct 470.4, ten_vp_start_v 1.2392 V against 1.2495 V).

**Cause.** The start run has no reference. The ten-cycle run adds one lone pulse at 0.689 ns on the divider's partial count at 0.787 ns, and its charge reaches the ring through the pump while the ring is still building up from its kick. The divider then counted two ring cycles fewer in its first full period. Both decks are otherwise the same up to the reference's gate.

**Fix.** When the start run finds a partial count, a second start run (start_lone) carries the same lone pulses, and the reference is placed on its full edge. The ten-cycle run fails with a clear message when its first full divider edge lies more than 5 ps from that edge, and prints ten_start_shift_ps.

With the fix the start_lone run put the full edge at 10.5735 ns, the ten cycles met it to within 0.01 ps, and the phase error before the step read -7.5, -3.8, -0.8, -0.1 and -0.7 ps (step_residual_pct 34.0, step_error_pct 22.6).

**Run.** Loop bench at tt (`signoff sim`, scratch runs loop2/tt and loop2/tt2), start.dat, start_lone.dat and ten_cycles.dat.
