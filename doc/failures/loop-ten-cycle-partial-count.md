# loop bench: a partial divider count held the pump down before the first cycle

**Symptom.** In a ten-cycle run at tt the divider's first period after the first reference edge lasted 11.05 ns, the second divider edge came 1.05 ns after its reference edge, and the step response could not be read ("reference and divider edges cannot be paired").

**Cause.** From its operating point the divider chain gave a rising edge at 0.79 ns, a partial count, before its first full count at 11.21 ns. The start run skipped edges in the first nanosecond and placed the reference on the full count, so the PFD took the early edge alone and held DN for 10.4 ns, which pulled vp down and slowed the ring by several percent. Earlier runs had no edge in the first nanosecond, so the same bench passed.

**Fix.** The reference now carries one lone pulse of 0.5 ns on every divider edge that comes before the full count the clock starts on, so the PFD resets at once, and the ten-cycle figures pair only the edges from the clock's first edge on. The logic is still in reset at that time, so the lone pulse moves no word. The run prints start_lone_edges.

**Run.** Loop bench at tt (`signoff sim`, scratch run tt2), ten_cycles.dat; repeated with the lone pulse in scratch run tt4.
