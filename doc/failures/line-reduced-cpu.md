# line: the reduced line saved no time behind one driver

**Symptom.** One spine_drv at 3.2 GHz, driven from the spine bench's 50 ohm ring-level source in its narrow (0.35 V) and wide (1 V) runs, took 8.73 user s at tt with the full spine_line and 8.68 s with spine_line_reduced. At ss it was 9.07 against 8.52 s and at ff 9.93 against 10.26 s, so the difference is within the spread of one run to the next.

**Cause.** The full line is 88 fixed R and C on a wire pair (8 in the reduced model), and at tt both decks took exactly 2825 time points in the wide run, set by the 1.5 ps largest step and the driver's edges. The 2.75 fs segments of the full line are stiff but do not hold back the trapezoidal step. Most of the analysis time is the device model load (3.06 of 3.88 s of analysis in the wide run at tt, as ngspice reports it), and the line adds no devices.

**Fix.** None for accuracy, because the near-end swing, 20 to 80% edge and input to near-end delay agreed within 0.01 mV and 0.002 ps at every corner. A ten-cycle run that swaps its four lines for the reduced model can expect a saving no larger than the lines' share of the matrix, and must measure it there before counting on it.

**Run.** Scratch decks td_full and td_reduced (spine_drv with bias, schematic) through signoff sim at tt, ss and ff, with user time from /usr/bin/time around each signoff sim call.
