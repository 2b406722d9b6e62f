# ring_core: a direct-coupled ring that keeps every ring HBT within 1.6 V

**Symptom.** An off pair of the present ring sees about two Vbe from collector to emitter (2.22 V at tt, 2.00 V at ss and 2.29 V at ff on the osc bench, pair XQ1B), against the kit's vce_max of 1.6 V for npn13G2. A follower sees the clamped swing plus one Vbe.

**Cause.** The followers put the next pair's emitters two Vbe below the supply while an off collector stays at the supply. A cascode cannot take half of that while the clamp holds the swing at one Vbe, and a lower collector rail alone moves both ends by the same amount.

**Attempt.** The followers were removed, so each pair takes the previous stage's nodes directly and its emitters sit one Vbe below the high level. The loads (rppd w=1u l=2.94u, about 800 ohm) return to a rail vr that one rppd (w=2u l=1.98u, about 275 ohm, 2.4 pF to vdda) drops from vdda, and each node is clamped by one diode-connected npn13G2 to vdda. The rail carries the low sides' load current of all four stages, so the swing settles near Vbe * R / (R + 4 Rr), well below one Vbe, and a pair's base never rises far above its own collector. The tails are 0.9 times the 0.8 mA diode (0.72 mA), the proportional sink and source 2 um (0.1 times the Gm's diodes), the DAC cell w=1u l=5.4u (about 0.37 uA) with the fixed share raised to 389 um so that the sum stays at 200 uA at code 15. Bank and wire loads are unchanged except the ring node, which takes the former follower-to-pair wire (21 fF). The copies and decks are in the scratch folder, and the product circuits were not changed.

**Figures.** tt comes from the osc bench's own runs 1 to 3 (both tuning curves, Kvp at the preset band, read 5 ns after the step) around the copy. At ss and ff only short runs were made: band 31 at code 27 from the kick (30 ns), band 0 at code 3 (18 ns), and Kvp at band 19 (not the corner's own preset band). Vce is the largest collector minus emitter over each whole run, taken from the waveforms of every ring HBT (pairs and clamps). The aux_buf pair is given beside it because it is not a ring device.

| Corner | Low (GHz) | High (GHz) | Overlap | Start-up (ns) | Kvp (GHz/V) | Ring Vce (V) | aux_buf Vce (V) | Ring power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.005 | 4.415 | 61.8% | 2.65 | 0.671 (band 19, 3.20 GHz) | 0.921 | 1.58 (earlier tt runs) | 11.5 to 11.9 |
| ss | 1.714 | 3.682 | not run | 2.91 | 0.452 (band 19, 2.65 GHz) | 0.825 (XQ1A) | 1.42 | 10.2 to 10.5 |
| ff | 2.504 | 5.482 | not run | 2.49 | 1.135 (band 19, 3.91 GHz) | 1.001 (XQ3A) | 1.69 | 13.3 to 13.7 |

The ring covers 2.7 to 3.3 GHz at every corner (ss top 11% above 3.3 GHz, ff bottom 7% below 2.7 GHz), starts within 3 ns and keeps every ring HBT below 1.01 V. Kvp is not met: it spreads from 0.45 GHz/V at ss to 1.13 GHz/V at ff at band 19, well beyond what the corner's own band would correct. The present ring draws 52 to 56 mW. The kit's warnings (option warn=1) named no ring device in any run, only the bench's divider-input dummies.

**Open costs.** Kvp must be brought into 0.5 to 0.7 GHz/V at every corner, for example by a Gm whose current follows the tail rather than the constant-gm bias (not tried). The DAC step is 19.8 MHz a cell at tt against the 12 MHz budget, because the tail current now sets the whole stage delay, so the cell must shrink again (about 0.22 uA) and the overlap be rechecked at every corner. The ring's high level drops about 0.6 V, so the aux_buf pair's off device sees Vbe plus that shift, 1.69 V at ff, and aux_buf needs its own lowered collectors (a common-mode rppd as in spine_drv). The single-ended swing is only 0.2 to 0.24 V, since the rise through 800 ohm does not reach the rail, which raises the phase-spacing error and the phase noise for a given power. Neither was run. Kvp read the same 5 ns and 8.5 ns after its step at tt (3.610 and 3.616 GHz/V with a 12 um Gm), so the slow part of the present ring's Kvp may lie in the followers. The tail pole, drift, overlap at ss and ff, crossings, the mismatch bench and the loop were not run.

The topology solves the ring's Vce at a fifth of the power, but it is not ready to adopt: Kvp, the DAC step and aux_buf's Vce must be repaired first, and phase noise and phase spacing measured at the smaller swing.

**Run.** signoff sim of scratch decks with the osc bench's loads (four aux_buf, divider, three dummies, spine-driver input copies) around the ring copy: the osc bench's runs 1 to 3 at tt (644 s elapsed), and at ss and ff a start-up run (78 s and 139 s CPU), a band-0 run (46 s and 59 s CPU) and a Kvp run (71 s and 93 s CPU).
