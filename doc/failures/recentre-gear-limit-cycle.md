# model: the re-centring gear widened the limit cycle after a band move

**Symptom.** With the temperature ramp re-centring as the logic does, the
model read ramp_peak_ppm = 153.5 at tt and 153.5 to 161.3 ppm at ff (10-cycle
mean frequency error, outside each move's phase re-lock), against 34 to 40 ppm
in the ramps without a move.

**Cause.** After a move the logic ran Ki·2^3 = 48 LSB a cycle for 2048
cycles, the gear that served the old move back to code 15. At 16 LSB or more
the bang-bang limit cycle alone is 60 to 230 ppm (design review, case 11),
so the loop was phase-locked but swinging well past 50 ppm until the gear
ended. With the predicted word the loop lands within a fraction of a cell and
needs no higher gain.

**Fix.** The gear shift register resets to 0 (it still accepts 0 to 4), and
the model's re-centring takes the same reset. The peaks fell to 36.1 ppm at
tt and 39.8 ppm at ff, and the longest re-lock (phase lock and 50 ppm after a
move) from 0.97 to 0.80 µs.

**Run.** arnica.report on the model bench's characterisations of the CI run
of commit 879d5af at tt and ff, with the gear shift at 3 and at 0.
