# loop bench: the logic did not load in a clone under a mixed-case path

**Symptom.** The `.ci/run` on a clean clone in /work/ci.BqHJ ended its settling runs 84 to 107 ps from the reference with every BBPD decision late and the accumulator word at the preset's whole code, while `signoff sim` in the working tree ended within 10 ps. Nothing stopped the bench.

**Cause.** ngspice lowercases the deck, the d_cosim model's sim_args string included, so the logic image's absolute path named a folder that does not exist (/work/ci.bqhj/...). d_cosim only warned ("Unable to open input file", "mismatched XSPICE/co-simulator input counts") and ran on with every logic output held low, so the DAC stayed at the reset code.

**Fix.** The loop decks name the image relative to the run folder, where ngspice runs, and `loop_full` copies its image there. The ngspice runner now fails on either warning, and a test checks that rule on the log text. A first version of that test ran ngspice on a missing image, but ngspice then hangs at exit in 9 of 10 tries, which stopped the next .ci/run in `make test` for 22 minutes.

**Run.** `.ci/run` on a clean clone (loop bench at tt, ss and ff), and the align deck of the loop bench at tt run from a mixed-case folder with the relative and the absolute name.
