# loop bench: a ten-cycle start without the step drifted with a word from another characterisation

**Symptom.** A scratch run of the ten cycles at tt with no reference step, the tail filter started at the word's mean code, band 23, pump code 17 and the word 27452 of the last recorded settling run, drifted from -4.3 ps at its first edge to -33.4 ps at its fourteenth. The divider periods ran 100 to 350 ppm short throughout, while the pump pulled vp down by 2.6 mV.

**Cause.** The word came from the earlier ring characterisation, which placed band 23 at 3.2095 GHz at code 15. The characterisation module now places it at 3.2112 to 3.2121 GHz, so that word was about 0.3 cells high for the ring on transistors, near 500 ppm. The tail filter itself held: its node moved 0.1 mV in 12 ns from the start value, against 2.3 mV a cell.

**Fix.** The ten cycles take the word of the settling run of the same bench run, from the same characterisation. In the loop bench at tt (scratch run tt4) the phase after the step then came to rest within 1.5 ps over the last four edges (3.6, 2.1, 2.1, 2.1 ps). A run without the step was not repeated with that word.

**Run.** build/scratch/loop/drift_check.py (ten-cycle deck of the loop bench without the step, 808 CPU s), and loop bench at tt, scratch run tt4.
