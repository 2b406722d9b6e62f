# noise: the ISF run lost its phase coverage with the band bank's resistors

**Symptom.** With an rhigh resistor from every band-bank switch node to vss (ring_core-bank-node-dc-path), the model bench stopped with "the kicks leave a gap of 0.10 of a period" at ff and "0.16 of a period" at tt, and its jitter rows gave no value. At ss it ran (jitter 4.31 ps, bandwidth 3.94 MHz).

**Cause.** At ff the probe run read 312.60 ps, and the period then moved between 312.08 and 312.78 ps over the kicks' 150 periods. At tt it read 309.79 ps against 309.65 to 310.08 ps. The 20 full kicks step exactly one period in twentieths, so a period 0.1 to 0.2% off the probe's shrank their spread to 0.90 of a period at ff and 0.84 at tt, against the check's widest gap of 0.1.

**Attempt.** The full kicks were stepped over 1.2 periods in twentieths, so that such a drift still closes the circle. tt and ss then ran (3.92 and 4.31 ps of jitter, every model row met), but at ff the half-charge kicks read 37.6% away from half their partners' shift against the 20% check. Refitting the same ff run with drift polynomials of degree 2 to 10 moved that figure between 7% and 82% and the edge fit's residual stayed at 0.22 to 0.32 ps, so the ISF at ff is limited by the fit, not by the schedule.

**Outcome.** The resistors are not adopted in this release, because the jitter rows at tt and ff are met today and would be lost. The schedule and the edge fit must first hold a period that moves by 0.2% during the kicks.

**Fix.** The ISF run now pauses on its own rising crossings of v(p0, n0). Each kick is placed one period after the second of two crossings, at the middle of its twentieth of the period those two crossings give, so a period that moves during the kicks still spreads them over the whole cycle. Because a source altered in a paused run sets no breakpoints, each kick's charge and centroid are read back from the current through a 0 V source in series with the kick source, and Γ takes the delivered charge. A kick more than 25% from its planned charge, or current away from every placed kick, fails the run. With the band bank's nodes held near 0.67 V (ring_core: an off band switch conducts on the negative swing of its node) the model bench read the figures below, and every model row was met at each corner.

| figure | tt | ss | ff |
|---|---|---|---|
| widest gap between the full kicks' phases | 0.050 of a period | 0.051 of a period | 0.051 of a period |
| half kicks from half their partners' shift | 4.95% | 5.78% | 3.06% |
| rms residual of the edge fit | 0.036 ps | 0.051 ps | 0.032 ps |
| Γrms, Γdc | 0.755, 0.058 | 0.917, 0.029 | 0.762, 0.058 |
| CPU time of the ISF run | 173 s | 232 s | 256 s |

The fixed schedule's run took 92, 91 and 120 CPU s at tt, ss and ff alone, so the paused run costs about twice as much (the runs above shared the machine with other benches).

**Run.** signoff sim of the model bench at tt and ff with the one-period schedule (stopped), and at tt, ss and ff with the 1.2-period schedule, and refits of the ff run's edges. The placed kicks: signoff sim of the model bench at tt, ss and ff (725.9, 858.8 and 1076.5 CPU s).
