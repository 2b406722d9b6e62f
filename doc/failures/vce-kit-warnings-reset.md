# vce: the kit's warnings stayed silent

**Symptom.** The first vce bench set `option warn=1` in its control section and read ring HBTs at 2.04 V, but the log held no safe-operating-area warning.

**Cause.** ngspice takes the option into the circuit only when the circuit is set up, and that had already been done when the control section ran.

**Fix.** The bench now follows the option with `reset`, and sets maxwarns so that every flagged device is listed. Each device the kit flags for Vce must be one of the HBTs found in the netlists, and its flagged Vce may not exceed the one read from its nodes by more than 20 mV, or the bench fails. A device flagged for a reverse Vce fails too, because the figure reads the forward direction only.

**Run.** vce bench at tt; a 1 ns copy of its deck with and without the reset.
