# characterise: model bench over its CPU budget

**Symptom.** The first complete model bench at tt took 524 CPU s against a budget of 360 CPU s a corner.

**Cause.** Ring transients take most of it. At tt the tuning run (102 ns of ring with every load) took 180 s, the ISF 86 s, the band scan 58 s, the run held at code 19 26 s and the drift run 13 s. The model's plot evaluated the loop a second time (31 s of the model's 66 s). The detector runs took 55 s and the pump's operating points 22 s.

**Fix.** The last Kvp read comes 12 ns after each vp step instead of 20 ns, which shortens the tuning run to 70 ns. From 12 to 20 ns the gain still rose by 0.6 to 0.7% at tt, 0.2 to 0.7% at ss and 0.2 to 0.5% at ff (read from the 20 ns runs), and that share is left out. The plot takes the report's evaluation of the same block. The pump table holds codes 0, 3, 15 and 31 and the trim's codes. The tail pole keeps the osc bench's transient, which costs only 3 to 4 s; it reads 1.465, 1.177 and 1.822 MHz at tt, ss and ff against the osc bench's 1.46, 1.18 and 1.82 MHz.

The table gives the CPU seconds after the fix by group.

| corner | ring transients | ISF of them | detectors | pump | noise | bias | model | total |
|---|---|---|---|---|---|---|---|---|
| tt | 309 | 87 | 55 | 21 | 11 | 5 | 35 | 436 |
| ss | 305 | 87 | 58 | 21 | 12 | 5 | 36 | 437 |
| ff | 433 | 123 | 56 | 21 | 11 | 5 | 36 | 560 |

The bench stays 76 s over the budget at tt and ss and 200 s at ff, where the ring runs at about 2.4 CPU s a ns against 1.8 at tt. The ISF keeps its 5 ps step cap, because a 2.5 ps cap at tt read Γrms 0.777 against 0.783 (147 CPU s against 87) and left the half-charge kicks' miss at 14%, so that miss does not come from the step. A shorter detector period and a shorter scan settle were not tried.

**Run.** The model bench through signoff sim at tt before the fix, and at tt, ss and ff after it (schematic, reduced spine lines). The ISF alone at tt with a 2.5 ps cap, from the tt run's netlist.

**Further attempts.** Each was run at tt (and ff where named) on the model or
pump bench, or judged from the baseline's waveforms:

| attempt | result |
|---|---|
| ring step cap 7 ps instead of 5 ps | frequencies moved by up to -0.11%; fewer points but more iterations a point |
| reltol 5e-3, vntol 1e-4, abstol 1e-9 | 14% fewer iterations, frequencies moved by up to +0.011%, too near the Kvp and cell-step accuracy; each alone saved about 2% |
| detector step cap 50 or 100 ps instead of 20 ps | the PFD zero moved from -1.2 to +2.5 ps and the fine pass failed |
| detector period 3 ns instead of 4 ns | 21% fewer points, but at ff the BBPD decision no longer changed sign in the ramp |
| pump lock run step cap 50 ps | half the points, the reference spur moved from -44.93 to -44.78 dBc |
| ISF kicks placed from the tuning run's frequency, without the probe | that frequency was 0.05% off, and the kicks left a gap of 0.12 of a period (limit 0.10) |
| ISF run paused after the probe and resumed with altered kicks | 16% fewer points, Γrms moved 0.2% at tt but 4.6% at ff |
| dropping the Kvp down step, shorter windows or settles, the held-code run merged into the tuning run | Kvp off by 1.8%, frequencies by 0.04%, and the tail pole's 109 ns would not settle |

Kept: the pump table's operating points skip the first Newton run, which every
one of them failed (12% fewer iterations, currents moved in the seventh
digit), and the ISF probe stops at 6.0 ns instead of 6.5 ns, after its last
edge. Neither brings the bench near its budget. Measured CPU times also moved
by up to 60% between runs of the same deck while other runs shared the
machine (the unchanged scan took 58.6 s alone and 79 to 94.5 s under load), so
the budgets are judged on the clean-clone CI run.

**Run, further.** Model and pump benches at tt and ff (`signoff sim`, scratch
runs under charcpu), final model bench figures equal to the baseline's at tt
and ff. The model bench at ss and the pump bench at every corner were not rerun
with the final files.
