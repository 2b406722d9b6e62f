# loop bench: the ring reads slow at the characterisation's time step

**Symptom.** At ff the transistor ring of the ten cycles ran about 1400 ppm
fast against the fitted ring before the step (1232 ppm in the first reference
cycle, 1646 ppm by 146 ns), so the phase drifted about 6 ps a cycle and the
step residual read 61.3% and the model difference 73.3% (Ki = 6).

**Cause.** Two parts, measured at ff with short decks on the bench's own header
and cells, each against a static deck at the same time since start:

| part | ppm |
|---|---|
| time step: the characterisation caps trapezoidal steps at 5 ps, where the ring reads about 1700 ppm slow (the figure follows the square of the step: +605, +1330 and +1617 ppm at 4.1, 2.5 and 1.25 ps), while the ten-cycle deck takes shorter steps of its own near the edges (mean 4.3 ps) and carries much less of that error | about +1000 |
| band bank: the node behind an off bank capacitor floats, and the ring's swing pumps it from about 0.15 to 0.21 V over 5 to 140 ns through the off switch, so the ring speeds up | +450 to +685 |
| the divider chain, bias and spine of the loop's deck against the characterisation's dummies | -50 |
| the cell step at code 18.6 against the fit from codes 15 and 19 | -35 |
| the EFM3's code sequence against the word's static code | -70 |
| the pump and its ripple (vp held by a source instead) | none |

About 62 steps a ring cycle still leave the ring 1700 ppm slow here, so the
rule of 50 steps a cycle for a frequency does not hold for this ring's fast
edges.

**Fix, open.** A shared cap of 2.5 ps for the characterisation and the ten
cycles brings the two decks within 50 ppm, at about 1.4 times the ring runs'
CPU, which the bench budgets do not hold. The bank nodes need a DC path (for
example a long resistor from each switch node to its band bit line, which is
high when the switch is off) so that they cannot drift. Neither is applied yet;
both stay under model_agreement, lock_correction and ring_core-bank-drift in
signoff/pending.

**Run.** Loop bench at ff (`signoff sim`, scratch run offset/ff, 3090 CPU s
under load) and twelve short decks at ff built from its decks (6740 CPU s in
all). The ss corner was not run.

**Later run, word from the transistor ring.** The ten cycles now take their
word from a 45 ns run of their own deck at their own time step, with vp held
at the lock vp, instead of from the fitted ring. At ff that run read the ring
1390 ppm fast at the fitted word, the same offset as above, and the corrected
word brought the first pre-step edges within 5 ps of the BBPD's zero. The
bank's drift through the run is left, and is recorded under
loop-ten-cycle-ring-drift (loop bench on commit fcdd7df, scratch runs loopstart_tt
and loopstart_ff).
