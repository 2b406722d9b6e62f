# div78: the TSPC output floats and stops the operating point at -40 °C

**Symptom.** The div testbench stopped in its first operating point at tt and at ss, both at -40 °C, with "Transient op failed, timestep too small" after gmin and source stepping had failed. Every node read NaN. The same testbench ran at 27 °C and at 125 °C.

**Cause.** The counter's TSPC stage has no static state while its clock is low. The precharged node y holds XP4 off and the low clock holds XN4 off, so lsbn has no path to either rail and is set only by leakage. In the operating points that converged, lsbn sat at 0.69 V (tt, -40 °C) and 0.83 V (tt, 27 °C), a mid-rail level on the gates of XCLR, XL0 and XD0. At -40 °C the leakage is least and the gates' gain highest, so the operating point became ill-conditioned and failed as soon as the two PFD flip-flop loads were added. A 1 Gohm resistor from lsbn to ground, tried in a scratch deck only, made it converge, and nodesets on the CML latches did not. The CML latches do start from their symmetric operating point, but they leave it within 0.2 ns of the first clock edge at tt and ss at -40 °C, so they were not the cause. The bench was not at fault either, because a stopped clock (a ring that has not started) leaves the same floating node in the circuit.

**Fix.** A keeper was added on lsbn: a weak inverter (XKP, XKN, 0.15/1 µm) driven from lsb. By W/L it is about 30 times weaker than the TSPC output devices. lsbn now sits within 5 µV of ground in the operating points at tt, ss and ff at -40 °C and at tt at 27 °C, and the div testbench runs at tt, ss and ff at -40 °C, at tt at 27 °C and at ss at 125 °C, dividing by 32 and 28 at each. The bench keeps its plain start from the operating point, with no initial conditions or supply ramp.

**Run.** Scratch decks of the div testbench's netlist (operating point only) at tt, ss and ff at -40 °C and at tt at 27 °C, with and without the keeper, then the div testbench through signoff sim at tt, ss and ff at -40 °C, at tt at 27 °C and at ss at 125 °C.
