# osc bench: band windows too short for the slowest bands at ss

**Symptom.** The rewritten osc bench stopped at ss twice with "no clean oscillation": first in window 30 of the code-27 curve (band 1), then at the end of the code-3 pre-roll at band 0.

**Cause.** Each window reads two periods starting 0.6 ns after its band step, and the first edge can come up to a period after that, so a 2.0 ns window needs 0.6 ns plus three periods, which fails below about 2.2 GHz; the ring at ss reaches down to 1.77 GHz. The pre-roll's eight-period reading from 4.5 ns before its end likewise needs 4.5 ns for eight periods, which 1.77 GHz exceeds.

**Fix.** Windows of 2.4 ns with 0.5 ns of settling (0.5 ns plus three periods at 1.77 GHz is 2.2 ns), and a code-3 pre-roll of 18 ns read from 12.5 ns (5.5 ns for eight periods). The Kvp run then had to set its own pre-roll again (see the note on Kvp read 3 ns after its step).

**Run.** signoff sim of the osc bench at ss, twice, then at tt, ss and ff.
