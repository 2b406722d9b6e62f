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
