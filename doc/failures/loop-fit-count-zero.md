# loop bench: the fitted ring read tail code zero

**Symptom.** The settling run's fitted ring ran at 3.03 GHz where the characterisation asked for 3.2 GHz. Its node count, the sum of the 31 DAC lines, read 0 while the lines sat at the preset code 18.

**Cause.** The sum was written with ngspice's limit() on each line. In a B-source it evaluated to zero without an error.

**Fix.** Each line is clipped with min(max(v/vddl, 0), 1).

**Run.** Settling deck at tt, 40 ns, count and code nodes written out.
