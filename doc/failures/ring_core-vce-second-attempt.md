# ring_core: the ring without followers, sized for its rows, misses jitter and lock time

**Symptom.** The ring without followers (ring_core-vce-topology-attempt) was sized for its rows as the second recorded attempt at hbt_vce. It met every osc, range and vce row at the three corners and at -40 °C, and every pump row, but the model bench missed the jitter row at ss (8.84 ps) and lock_time at tt (15.26 µs), and gave no lock_time at ff.

**Attempt.** Each pair takes the previous stage's nodes directly. The loads are rppd w=1u l=2.72u (about 740 ohm) to a rail vr that one rppd (w=2u l=1.85u, about 255 ohm, 2.4 pF to vdda) drops from vdda, and each node has one clamp diode to vdda. The tails are 152 um (0.76 mA) against 160 um diodes in ring_tune, whose proportional sink and source follow the tail at 4:1 (XRSM w=4u), so the Gm's current tracks the tail. The DAC cell is w=1u l=6.8u (0.29 µA) with 391 um of fixed share. aux_buf's collectors sit on a common 180 ohm rppd, as in spine_drv. The osc bench's windows were widened for the larger tuning ratio (slowest band 1/1.4 GHz, fastest 1/2.9 GHz), and the model bench's ISF run kicks 4 fC of alternating sign to suit the smaller swing.

**Figures.** osc, range, vce and model benches on a scratch copy of the tree at each corner.

| Corner | Low (GHz) | High (GHz) | Overlap | Ring Vce (V) | Others' Vce (V) | Ring power (mW) | Jitter (ps) | lock_time |
|---|---|---|---|---|---|---|---|---|
| tt | 2.034 | 4.438 | 46.8% | 1.01 | 1.441 | 6.8 to 9.3 | 7.63 | 15.26 µs, missed |
| ss | 1.731 | 3.682 | 47.9% | 1.01 | 1.471 | 6.8 to 9.3 | 8.84, missed | met |
| ff | 2.550 | 5.528 | 51.1% | 1.01 | 1.545 | 6.8 to 9.3 | 7.97 | no value |
| tt, -40 °C | 1.923 | 4.364 | 40.7% | | | | | |
| ss, -40 °C | 1.491 | 3.526 | 35.8% | | | | | |

Start-up took 2.6 to 3.3 ns, the tail pole lay at 1.23 to 1.93 MHz, and the pump rows held (spur -44.6, -43.3 and -45.7 dBc). The model bench's bandwidth was 3.93, 4.06 and 3.59 MHz with about 81° of margin.

**Cause.** The swing is 0.15 to 0.23 V a side, because the rise through 740 ohm does not reach the rail, so the ring's own thermal term is 7.2 to 8.5 ps of the jitter. The same small swing and larger tuning ratio move the band the logic lands in and the cells it needs, which the lock-time search did not survive at tt and ff.

**Scaling tried.** To lower the thermal term the ring was scaled by three in current (loads, rail resistor and capacitor, tails, Gm, bank and switches), with the HBTs left at one emitter each. The nodes' fixed capacitance then did not scale, so the tuning ratio grew instead: 1.557 to 6.489 GHz with -51.8% overlap at ss and -40 °C, and the model bench found no band pair holding both channels at tt and no operating point of the drift run at ff. Scaling the HBTs with it (Nx = 3) was not run.

**Outcome.** The attempt is not adopted, because jitter and lock_time are met today and would be lost. The present ring stays, hbt_vce stays pending with two recorded attempts, and a third would scale the HBTs and the swing together.

**Run.** Scratch copies of the tree, signoff sim of osc, range, vce, pump and model at tt, ss and ff and of osc and range at -40 °C. The scaled ring ran range at ss and -40 °C and the model bench at tt, ss and ff.
