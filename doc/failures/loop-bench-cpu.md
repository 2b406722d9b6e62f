# loop bench: both channels and the ten cycles do not fit 22 CPU minutes

**Symptom.** At tt the loop bench took 1553 CPU s (scratch run tt4) with the settling run cut to 800 ns, against 1320 s. By run, as the wall time of each single-threaded ngspice run: characterisation 357 s (of which the ring's tuning and Kvp run 177 s and the band scan 55 s), the two settling runs 167 and 164 s, the pump's two lock runs 36 s, the start run 66 s and the ten cycles 755 s with the step after the third reference edge. The step had to go back after the fifth edge (the phase still moved 8 ps a cycle from the ring's start after the third), which adds about 20 ns, near 110 CPU s. At the 1200 ns that the decisions row needs, the settling runs add about 170 s more.

**Cause.** The ten cycles cost about 5.5 CPU s a simulated nanosecond with the four spine drivers on the reduced lines, against about 6 with the full lines, because the devices and not the wires set the time step and the matrix. The settling run costs about 0.2 CPU s a nanosecond at a 50 ps step, and the second channel doubles it.

**Fix, partial.** The start run stops at 12 ns instead of 16, every transient saves only the nodes it reads, and the characterisation runs once for both channels. A coarser step in the settling runs and a shorter start run (stopped at the first full divider count) are the levers left; the ten cycles alone take more than half the budget.

With the settling runs at 1200 ns and the step after the fifth edge, the whole bench took 1826 CPU s at tt, 1657 s at ss and 2176 s at ff. The following table gives the larger runs (CPU s).

| Run | tt | ss | ff |
|---|---|---|---|
| characterisation | 295 | 292 | 383 |
| lock and align, both channels | 47 | 48 | 48 |
| settle_28 + settle_32 | 475 | 469 | 493 |
| start | 59 | 66 | 91 |
| ten_cycles | 944 | 773 | 1155 |

The ten cycles at ff cost about 7 CPU s a simulated nanosecond. The settling runs cannot be shortened while their last 20 decisions still fall on one side, and the pre-step edges cannot go while the ring drifts before the step.

**Run.** Loop bench at tt (`signoff sim`, scratch run tt4), 25 min 54 s user time for the whole signoff sim, and scratch runs loop2/tt, ss and ff.

**Simulator options for the ten cycles.** The ten-cycle deck of a tt run (Ki =
6, 1274 CPU s alone under load) was rerun with options and compared edge by
edge. A 10 ps step cap ran slower (1356 s) and moved the phase errors by up to
5.3 ps; reltol = 2e-3 saved 25% but moved the ring's start after its kick, and
with the start run made consistent the first edge moved by 59 ps; gear
integration ran past 1829 s unfinished; `.option interp` did the same work (the
same 36683 accepted points) and gave no saving. The run is set by its
truncation error, not by the 5 ps cap: it accepts a mean step of 4.3 ps,
rejects 22% of its steps, and spends 85% of its time loading devices. No option
was taken. The 5 to 10 ps comparison also shows that the step response itself
moves by up to 3.4 ps with the step cap (step residual 28.6% against 22.5%).

**Run, options.** The tt ten-cycle deck of scratch run ki6_tt and the ff deck
of run offset/ff, rerun alone with `ngspice -b` under GNU time.

**Runs side by side.** The two settling runs now run side by side, and so do
the characterisation's runs that do not feed each other: the tuning and
held-code ring runs, the tail pole, pump table, detectors and bias beside the
ring's runs, then the drift, the pump's rest run and the noise runs. Each
ngspice run keeps one thread, and its CPU time is read from its own process.
The figures are unchanged (model bench at tt and ff and loop bench at ff,
against the CI run of commit 4d2eaac). Alone at ff, the loop bench took
43.0 minutes wall for 3016 CPU s, of which the ten cycles took 1670 s, where
its runs one after another take about 50 minutes (scratch run loop_ff, before
the tuning and held-code runs were put side by side). The model bench took
9.0 minutes wall for 723 CPU s at ff (scratch run model_ff). In the CI run of
commit 98812ca on 8 cores the wall time fell from 80.2 to 69.4 minutes, while
the CPU time rose from 15474 to 16388 s, because a run's CPU time grows with
the number of runs that share the machine with it. The model bench's ring scan
deck at tt took 70 CPU s alone, 69 s with two copies at once, 73 to 77 s with
four and 81 to 92 s with seven, so the CPU time that an 8-core run reports
overstates that of a 2-core machine, where no more than two runs execute at
once.
