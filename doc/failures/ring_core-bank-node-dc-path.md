# ring_core: open band-switch nodes drift the ring after a band change, and the fix is held back

**Symptom.** At ff the band_settle bench read the ring 264 ppm slow 5 ns after a change from band 15 to 16 and 227 ppm slow after the change back, against its frequency 150 ns after the change. The deviation fell over about 100 ns.

**Cause.** Two parts, separated by runs with self-heating off (selft=0 on every HBT).

| part | 15 to 16 | 16 to 15 |
|---|---|---|
| open switch nodes without a DC path, pumped through the drain junction (nodes 0.17 to 0.29 V, still rising at 50 ns) | -97 ppm at 5 ns against 50 ns | -157 ppm at 5 ns against 50 ns |
| self-heating of the ring's HBTs after the frequency step, settling with about 10 ns | about -100 ppm at 5 ns | about +30 ppm at 5 ns |

**Fix found.** Every switch node was given an rhigh resistor to vss, about 15 kohm on bits 3 and 4 and 30 kohm on bits 0 to 2. The open node then sits near 0.06 V and settles in about 2 ns. A resistor to the band bit line was tried first. It holds the open node at vddl plus the coupled swing (1.667 V peak at ff), past the lv switch's 1.6 V limits, and the node has to move by 1.1 V after each change. The resistor is not scaled inversely with the cap, because its own plate capacitance (about 0.018 fF per kohm at the node) then takes up to a third of bit 0's step. With the fix the bench reads 84 and 25 ppm. With self-heating off the bank's part is 24 and 5 ppm at 5 ns and under 3 ppm from 10 ns on. The self-heating tail stays, and reads under 50 ppm from about 15 ns after a change.

The resistors lower the settled Kvp at ff by 4.4% (0.560 to 0.535 GHz/V), raise the top of the range by 0.4% and leave the bottom and the least overlap in place (34.7 to 36.0%).

**Held back.** With the resistors the model bench's ISF run lost its phase coverage at tt and ff, because the ring's period moved by 0.15 to 0.22% during the kicks, more than the schedule holds (noise-isf-kick-gap-ff). The resistors are therefore not in this release's ring_core, and the drift stays pending until the ISF run holds such a period.

**Superseded.** The resistor to vss leaves the open node swinging to -0.54 V at ff, where the off switch conducts. The nodes are now held near 0.67 V from a bias line of their own bit through the same resistors (ring_core: an off band switch conducts on the negative swing of its node), and the ISF run places its kicks from the ring's own crossings, so it holds a period that moves during the kicks.

**Note.** `option warn=1` enables only the npn13G2 Vce checks. The kit's MOS checks print only with its parameter SWSOA set to 1, and then flag every hv device above 1.6 V on Vdb, so the deck printed the switch nodes' extremes instead (-0.54 to 0.64 V at ff).

**Run.** A deck of the band_settle bench at ff before and after (signoff sim of a scratch copy, 1065 and 1258 CPU s), the committed band_settle bench at ff after (81.7 and 26.6 ppm, 1381 CPU s), osc at ff before (scratch copy, 407 CPU s) and after at ff and tt (471 and 408 CPU s), and short scratch decks of one change at ff (about 220 CPU s each). The ss corner was not run.
