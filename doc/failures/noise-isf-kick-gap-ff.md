# noise: the ISF run lost its phase coverage with the band bank's resistors

**Symptom.** With an rhigh resistor from every band-bank switch node to vss (ring_core-bank-node-dc-path), the model bench stopped with "the kicks leave a gap of 0.10 of a period" at ff and "0.16 of a period" at tt, and its jitter rows gave no value. At ss it ran (jitter 4.31 ps, bandwidth 3.94 MHz).

**Cause.** At ff the probe run read 312.60 ps, and the period then moved between 312.08 and 312.78 ps over the kicks' 150 periods. At tt it read 309.79 ps against 309.65 to 310.08 ps. The 20 full kicks step exactly one period in twentieths, so a period 0.1 to 0.2% off the probe's shrank their spread to 0.90 of a period at ff and 0.84 at tt, against the check's widest gap of 0.1.

**Attempt.** The full kicks were stepped over 1.2 periods in twentieths, so that such a drift still closes the circle. tt and ss then ran (3.92 and 4.31 ps of jitter, every model row met), but at ff the half-charge kicks read 37.6% away from half their partners' shift against the 20% check. Refitting the same ff run with drift polynomials of degree 2 to 10 moved that figure between 7% and 82% and the edge fit's residual stayed at 0.22 to 0.32 ps, so the ISF at ff is limited by the fit, not by the schedule.

**Outcome.** The resistors are not adopted in this release, because the jitter rows at tt and ff are met today and would be lost. The schedule and the edge fit must first hold a period that moves by 0.2% during the kicks.

**Run.** signoff sim of the model bench at tt and ff with the one-period schedule (stopped), and at tt, ss and ff with the 1.2-period schedule, and refits of the ff run's edges.
