# ring_core: wider tail sinks restore the tuning at slow and cold but slow the top band

**Symptom.** With slow devices at 2.375 V and -40 °C the range bench reads 3.197 GHz at band 31 and code 27 and a least overlap of -100%, against 3.3 GHz and 20% (range_high_cold, band_overlap_cold). This is the third recorded attempt at both rows, after the ring without followers and the followers from a tap on the load.

**Where the sinks lose.** Short ring runs at that corner (14 ns, read from 10 to 14 ns) were made with sense sources on stage 0's devices. At band 31 and code 27 the tail node averages 0.361 V and dips to 0.220 V at each crossing, and in band 0 it averages 0.317 V with dips to 0.136 V. The 637/1 µm sinks still carry 2.66 mA on average, and a DC sweep of one sink at the corner, its diode at 1.6 mA, gives 0.93 of twice the diode's current at 0.36 V, 0.85 at 0.2 V and 0.78 at 0.15 V. The mean current therefore follows the code (2.47 to 2.62 mA from code 3 to 27 in band 0, +6%), but the frequency moves by only 0.85%, because the sink falls into its linear region in the dips, where the current is set by the tail's own voltage. The follower sinks sit about 1 V above vss and keep their current. The proportional sink (30/0.5 µm) shares the tail node and was left as it is. The top band's shortfall has a second cause. At -40 °C and code 27 the tail diode gets 1.474 mA from the bias and DAC chain at the slow corner and 1.644 mA at tt, and the slow HBTs and passives lower the frequency further (3.919 GHz at tt against 3.197 GHz at ss, same band and code).

**Attempt.** Each sink was made twice as wide (1274/1 µm), and so was the tail diode in ring_tune (640/1 µm), so the tail current stays at twice the diode's and the tails' gate voltage falls. The follower sinks, which share the gate line, were halved in length (160/0.5 µm), so they keep about 0.8 mA without the drain capacitance that doubling their width would add. The DAC, the proportional sink and source and the band bank are unchanged.

The range bench at ss and -40 °C reads the figures below against the present ring.

| Figure | Present ring | Wide sinks |
|---|---|---|
| band 0 at code 3 | 1.5463 GHz | 1.5636 GHz |
| band 31 at code 27 | 3.1967 GHz | 3.0826 GHz |
| least overlap | -100.3% | 18.3% |
| bands 7 and 8, code 3 to 27 | +1.12%, +1.18% | +2.25%, +2.40% |
| bands 15 and 16 | +1.81%, +1.89% | +2.92%, +2.98% |
| bands 23 and 24 | +2.77%, +2.88% | +3.45%, +3.52% |
| CPU (machine shared) | 510 s | 422 s |

**Other sizes tried.** The short runs at ss and -40 °C below compare the other sizes (schematic, band 31 or band 7, codes 3 and 27).

| Change | Result |
|---|---|
| sinks and diode ×2, follower sinks 320/1 µm | band 7 code step +3.6%, band 31 at code 27 2.734 GHz |
| sinks and diode ×3, follower sinks 240/0.5 µm | band 7 code step +3.7%, band 7 at code 27 1.647 GHz, against 1.794 GHz for the ×2 sizes |
| sinks and diode ×2, follower sinks 240/0.5 µm (1.26 mA) | band 7 code step +2.0% |
| sinks and diode ×4 at 2 µm length, follower sinks 320/1 µm or 160/0.5 µm | no steady oscillation within 14 ns, the tail falling to 0.02 V, as the much larger gate line had not settled |
| sinks 1.2 times wider, same diode (more tail current) | band 7 code step +0.3%, the swing grows with the current |
| twice the drain area on the present sinks alone | band 31 at code 27 -1.2% |
| twice the drain area on the present follower sinks alone | band 31 at code 27 -4.2% |
| follower sinks 320/1 µm on the present diode (1.6 mA) | band 31 at code 27 3.299 GHz |
| follower sinks 160/0.5 µm on the present diode (1.72 mA) | band 31 at code 27 3.455 GHz from the short run and 3.473 GHz in the range bench, whose band 7 no longer rises with the code (-0.11%), so the bench stopped |

**At the locked corners.** The osc bench on the wide sinks stopped at ss (125 °C) after 159 CPU s with "no clean oscillation in the window of band 31 at code 27". Its two-period read there (17.336 to 17.974 ns) gives about 3.13 GHz, against 3.374 GHz for the present ring, so the slower top band would miss range_high at ss as well. The bench keeps its rows at tt and ff, but moves the ring's gain. The figures below stand against the present ring's (arnica-spine, Section 2, Results, and Section 3, Block benches).

| Figure | tt, present | tt, wide sinks | ff, present | ff, wide sinks |
|---|---|---|---|---|
| lowest, highest frequency | 2.024, 3.991 GHz | 2.066, 3.908 GHz | 2.484, 4.820 GHz | 2.546, 4.760 GHz |
| least overlap | 34.9% | 29.0% | 34.7% | 29.3% |
| Kvp 1, 3, 5, 20 ns after the step (GHz/V) | 0.27, 0.46, 0.49, 0.56 | 0.59, 0.89, 0.99, 1.07 | 0.31, 0.48, 0.53, 0.56 | 0.78, 1.09, 1.17, 1.23 |
| Δf per cell, largest band | 7.2 MHz | 7.33 MHz | 8.7 MHz | 9.14 MHz |
| band nearest 3.2 GHz at code 15 | 23, 3.208 GHz | 25, 3.234 GHz | 12, 3.178 GHz | 14, 3.189 GHz |
| drift at a fixed code | 316 ppm/K | 239 ppm/K | 334 ppm/K | 351 ppm/K |
| start-up | 6.5 ns | 9.71 ns | 6.0 ns | 8.91 ns |
| tail pole | 1.46 MHz | 1.47 MHz | 1.82 MHz | 1.82 MHz |
| largest ring HBT Vce (osc run) | not recorded | 2.304 V | not recorded | 2.414 V |
| CPU | not recorded | 440 s | not recorded | 556 s |

The vce bench at ff reads the largest HBT Vce below, at the operating point and over a few ns of oscillation, both rings run here.

| Figure | ff, present | ff, wide sinks |
|---|---|---|
| largest Vce, ring (hbt_vce, pending) | 2.228 V | 2.309 V |
| largest Vce outside the ring (hbt_vce_outside_ring) | 1.595 V (aux_buf), met | 1.650 V (aux_buf), missed |
| spine_drv | 1.471 V | 1.526 V |
| CPU | 61 s | 69 s |

The rise is probably more tail current at the operating point, which lowers the ring nodes and so aux_buf's common mode under the same collectors, as the taps on the load did. The ring's node voltages were not read to confirm it.

Kvp doubles while the step per cell moves by 2 to 5%. The likely reason is that the proportional path moves only the tails' current, whereas a DAC cell moves the tails and the follower sinks together, so the ring's gain from the tail current alone grows once the sinks stay saturated through the crossings. No separate run has checked this. The loop would need Icp·Rp trimmed again and every loop row run again.

**Cause.** A lower saturation voltage does restore the tuning, and the wider the sinks the larger the code's step. The added tail and gate-line capacitance slows the ring at the same time, most in the top bands, so the range bench loses 3.6% at band 31 while the least overlap rises from -100% to 18%. More follower current raises the top band but takes the code's effect away in the lower bands. No size of the tail devices alone meets both rows, because the top band also lacks the 10% of tail current and the HBT speed that the slow corner costs at -40 °C.

**Outcome.** Not adopted, because range_high_cold gets worse, band_overlap_cold stays just short, the top band at ss and 125 °C falls to about 3.13 GHz, hbt_vce_outside_ring is lost at ff and Kvp doubles at tt and ff. Both rows stay pending. A fourth attempt would pair the wide sinks with another way to raise the top band at slow and cold, such as a lower clamped swing, and must check that tt and ff keep Kvp and the step per cell.

**Run.** Every figure is from the schematic. Range bench through signoff sim at ss with `--at temp=-40` on the present ring, on the follower sinks at 0.5 µm and on the wide sinks. About 28 short ring runs of the range deck's netlist at ss and -40 °C (26 to 70 CPU s each) and one at tt and -40 °C, and DC sweeps of one sink and its diode at ss, tt and ff at -40 °C. The osc bench through signoff sim on the wide sinks at tt, ss and ff, and the vce bench at ff on both rings. The range bench at tt and ff at -40 °C was not run on the wide sinks.
