# logic: a stopped divider read as a re-centring at Ki = 6

**Symptom.** With the register's reset Ki raised from 2 to 6, the logic bench's
divider_stops case missed: lol was not raised within 4100 reference cycles of
the divider stopping. Every other case passed.

**Cause.** With no divider edges the BBPD gives one decision, and the
accumulator runs off at Ki a cycle. At Ki = 6 the tail code left its window of
8 to 22 within about 2000 cycles, before the count window's handshake had timed
out at two windows. The sequence took the code for drift and stepped the band
into re-centring, where loss of lock is not watched. At Ki = 2 the timeout came
first.

**Fix.** A re-centring (or its range failure) is taken only at the end of a
window whose count arrived, and the handshake waits 64 reference cycles past
the window's end instead of a second window, because the acknowledge takes a
few divider cycles at the lowest band. A stopped divider now raises lol with
status 8 within about 2070 cycles at any Ki up to about 10, before the
accumulator can reach its limit.

**Run.** Logic bench at tt (`signoff sim`), before and after the change: 12 of
13 cases passed with divider_stops missed, then 13 of 13.
