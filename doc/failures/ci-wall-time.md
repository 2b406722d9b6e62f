# CI: the run of commit 24e53e5 passed the 120 minutes that CI allows

**Symptom.** The project's CI did not finish the run of commit 24e53e5 within its 7200 s. The clean-clone run of commit 7e911e0, the same code but for the models configuration's patience, had taken 117.5 minutes on 8 cores and 32503 CPU s, with the osc and loop benches at ff past their time-outs; with patience = 1.5 those benches run on, and the run passed the limit.

**Cause.** The wall time is one chain of runs, each waiting for the one before: the loop bench at ff, started about 10 minutes in once signoff had a free job slot (signoff starts the benches in the order of the locked rows, so the osc, model and pump benches come first), characterised the ring, pump and detectors (about 15 minutes), then ran the ring run, the two start runs and the ten cycles (3420 CPU s at ff in the run of commit d74f28d). The faults came after it, and the planted short Rp reran the whole model bench at every corner, two corners at a time (1671 s). Three things made the chain longer than its CPU time:
- the loop bench characterised each corner again, with the same decks as the model bench;
- every run shared the cores alike: with the three loop benches' settling runs, the model bench's noise runs, the range bench and the flow beside the chain, the load average reached 31 on 8 cores and the ring run got 55 to 60% of a core (CI run of commit 4ccbf15, stopped);
- the short Rp, which changes only the pump, reran the ring's runs too.

**Fix.**
- Each finished ngspice run is kept in build/spice-cache under the SHA-256 of all that it reads (benches/run_cache.py), so the loop bench reads the characterisation runs that the model bench made at its corner, and the planted short Rp simulates again only the four decks that reach the pump (its table, the check of the trim's codes, its rest run and the .noise run of vp); the other 13 to 15 of the model bench's runs are read back. A co-simulated deck always runs. The model bench at tt run twice read back its 17 runs with every figure the same.
- The runs of the loop bench's chain keep the normal priority, and every other run that a bench starts, and the flow, run at nice 5 (benches/spice_run.py, Priority); the chain's runs then got 92 to 96% of a core while the others shared the rest.
- Moving the loop bench's part first among the includes did not start it first: signoff merges the locked limits before every other part, whatever the order, so that change was taken back.

**Result.** The clean-clone CI run of commit 8ab7821 exited 0 in 80.0 minutes on 8 cores and used 27247 CPU s, against 117.5 minutes and 32503 CPU s for commit 7e911e0, with every figure of both configurations' spec tables the same to its last printed digit. The loop bench at ff began its ring run 10 minutes into the models configuration's run, and its ten cycles (2518 CPU s, at 99% of a core) ended 76 minutes in; the faults took 144 s, the short Rp's model bench 68 to 74 CPU s a corner with 13 to 15 of its runs read back. The drawn block's configuration, at the lowest priority, ended SIGNOFF PASS after 59 minutes. A second run, on commit d9ed159 (documents only since), exited 0 in 99.2 minutes with 32854 CPU s and the same figures: its benches took 1.1 to 1.4 times their CPU time in the first (ten cycles at ff 3106 s), so the same code took 80 to 99 minutes on this machine, inside the 120 but with less room than the first run shows.

**Run.** The clean-clone CI runs of commits 4ccbf15 (stopped 25 minutes in, at a load average of 31), 8ab7821 and d9ed159 (README, Section 7); the model bench at tt twice with `signoff sim` on commit 4ccbf15 (10.2 minutes, then 56 s).
