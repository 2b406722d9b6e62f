# pump: gain run stopped at ss with a 5 ps and a 4 ps largest step

**Symptom.** On the ring with 1.5 µm loads and the lumped view that writes the kit's transistors as the extraction does, the pump bench at ss stopped in its gain run with "Timestep too small" 0.31 ns after the start, in the bias's xqp1, with the 5 ps cap that the run had kept since pump-gain-step-ss. Every reference_spur and pump_code row then had no value at ss (clean-clone CI run of commit d74f28d).

**Cause.** Not found. As in pump-gain-step-ss and osc-hot-drift-timestep, the VBIC devices stall the step control at some step caps. The same deck with a 4 ps cap passed the start at ss and stopped at the run's last point, in an aux buffer's xqa1; at tt and ff the 4 ps runs ran through, but their output repeated a time point, which the measurement rejects.

**Fix.** The gain run caps its step at 3 ps (characterise.GAIN_STEP). The 3 ps decks ran through at tt, ss and ff. At ss they read Kvp 0.494 and 0.648 GHz/V at bands 26 and 30, against 0.497 and 0.652 GHz/V from a 4 ps run whose stop was moved by 0.05 ns. The gain run costs about 1.9 times its CPU at 5 ps (230 and 308 s at tt and ff in the clean-clone CI run of commit 7e911e0, against 120 and 167 s at 5 ps in that of d74f28d).

**Run.** The gain decks of that CI run, by hand: at ss with 5 ps to 3 ns, with 4 ps and 3 ps, with half the kick and with gear (both passed the start); full-length at tt, ss and ff with 4 ps and 3 ps.
