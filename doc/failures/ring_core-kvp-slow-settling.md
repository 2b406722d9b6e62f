# ring_core: the frequency follows a vp step in two parts

**Symptom.** A 0.1 V vp step at band 22, code 15, tt read 0.21, 0.39, 0.46, 0.53 and 0.55 GHz/V at 1, 3, 5, 10 and 20 ns, the same with self-heating off. The pump and loop benches read the gain 12.5 ns after each step for that reason.

**Cause.** A step deck (ring_core, ring_tune, bias, four aux_buf, vp stepped from vdd/2 - 50 mV to vdd/2 + 50 mV in 60 ps, cycle averages against an unstepped run) shows three parts. The Gm's sink gate line ngt settled slowest (42% at 1 ns, 89% at 3 ns), because the 20 um by 1 um diode XMNGT drives four 60 um by 1 um sinks. The tail gate line nd was kicked down by 1.2 mV at 2 ns through the gate-drain capacitance of the tails and follower sinks, whose drains fall by about 30 mV as the current rises, and it relaxed in about 3 ns. The Gm's vref was lifted by 1.5 mV from the pair's source node and relaxed with the old divider's RC over tens of ns, which made the slow tail from 10 to 20 ns. No wrong-way start was seen with this step (0.07 GHz/V at 0.3 ns).

**Fix.** The sinks XMG and their diode XMNGT were shortened to 0.5 um at the same W/L, so ngt settles within 2 ns, and the vref divider now carries 20 pF, which holds vref within 0.12 mV. At tt the gain then reads 0.26, 0.45, 0.52, 0.59 and 0.62 GHz/V at 1, 3, 5, 10 and 20 ns, so 72% of the settled value at 3 ns against 68% before, with the slow tail cut from 5% to 4%.

**Cause, second part.** With the device currents of stage 0 saved in the same deck, the pair's current (XMT0 plus XMG0 less XMH0) is 54%, 89% and 95% settled at 1, 3 and 5 ns while the gain is 42%, 72% and 85%. At 3 ns the nd kick still holds XMT0 about 20 uA low (10% of the 207 uA step), and the slower source line gb leaves 3%. The follower sinks on the same nd line dip by 8.7 uA at 2 ns, about 1% of their 0.8 mA, and the followers carry much of the ring's sensitivity, which is the likely cause of the rest. This split was not checked by a separate run.

**Fix, second part.** The tail diode XMND and its copy XMPM were doubled to 320 um (1.6 mA, an 8:1 copy, the tails now twice the diode), so nd's gm doubles to 10 mS at the same gate voltage. XRSM was halved to keep the copy's degeneration in ratio, and XCF was cut to 70 um by 70 um for the copy's larger gate. The table compares the gain (0.1 V about vdd/2, GHz/V) before and after, at tt for the band 22 step above and at ss and ff as the mean of +50 mV and -50 mV steps from vdd/2 at the band nearest 3.2 GHz (band 30 at ss, band 12 at ff).

| corner | circuit | 1 ns | 3 ns | 5 ns | 10 ns | 20 ns | 3 ns share |
|---|---|---|---|---|---|---|---|
| tt | before | 0.262 | 0.447 | 0.523 | 0.594 | 0.619 | 72% |
| tt | after | 0.262 | 0.503 | 0.577 | 0.614 | 0.620 | 81% |
| ss | before | 0.255 | 0.552 | 0.634 | 0.718 | 0.757 | 73% |
| ss | after | 0.297 | 0.615 | 0.695 | 0.747 | 0.761 | 81% |
| ff | before | 0.237 | 0.437 | 0.517 | 0.584 | 0.603 | 72% |
| ff | after | 0.274 | 0.507 | 0.575 | 0.598 | 0.603 | 84% |

The nd kick falls from -1.12 mV to -0.63 mV at 3 ns at tt. Every step in both directions still starts the right way (0.06 to 0.09 GHz/V at 0.3 ns). The ring's supply current at tt rises from 21.50 to 22.24 mA at code 3 and from 23.00 to 23.82 mA at code 27 (osc-bench loads, mean over the end of the pre-roll), about 2 mW. The relative tail noise (nd's noise voltage times the diode's gm/Id) falls by about 3% at 1 MHz and 6% at 100 kHz at every corner at code 15 (45.8 to 44.4 in 1e-9/sqrt(Hz) at 1 MHz at tt). The tail pole reads 1.47, 1.18 and 1.82 MHz at tt, ss and ff against 1.46, 1.17 and 1.82 MHz before. The band frequencies moved by -0.14% to +0.05% at every corner, and the least overlap and the largest step per cell stayed within 2 points and 2% of their values before. Start-up to 0.1% fell from 11.9 ns to 5.7 ns at tt but rose from 12.9 to 14.2 ns at ss and from 10.6 to 12.3 ns at ff. The fast part settles sooner at every corner (at ff 0.19% high at 5 ns against 1.25%), but a slow undershoot of about 0.1% between 8 and 15 ns, 0.04% before, now decides the 0.1% crossing. Every corner stays well inside the 50 ns start-up limit. The 90% within 3 ns is still missed. The remaining lag most likely lies in the follower sinks' share of the kick and in gb, so a separate gate line for the follower sinks is the next step to try.

**Run.** The step deck above at tt, band 22, code 15, 40 ns, before and after the change (76 to 87 CPU s a run). The tt run after the change still had XCF at 72 um, which the step does not reach (sumf moves by 0.01 mV). At ss and ff, steps of +50 mV and -50 mV from vdd/2 against an unstepped run, before and after (80 to 119 CPU s a run). Operating point, AC and `.noise` of ring_tune with ring_core, bias and four aux_buf at codes 3, 15 and 27 at every corner (6 to 8 CPU s). The range decks (osc-bench loads) at every corner after the change (234 to 496 CPU s a run), and a 40 ns start-up deck at band 31, code 27 at tt before the change and at ss and ff after it (111 to 189 CPU s).
