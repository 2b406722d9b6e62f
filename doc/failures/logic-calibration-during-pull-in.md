# logic: BBPD calibration started while the accumulator still ramped

**Symptom.** In the logic bench the ff plant at N = 28, whose channel lies below
its lowest band, never ended. The sequencer locked, calibrated, lost lock with
the accumulator at its limit, searched again and repeated. With a ring too slow
in every band, the calibration ended with status 9 (BBPD trim at the end of its
range) instead of status 4 (no band holds the channel).

**Cause.** The proportional path alone holds the divider count within one count
of its target while the accumulator still ramps towards a code the band cannot
give, so the lock detector declared lock after three windows. The BBPD
calibration then ran on a ramping word, and the re-centring step was watched
only in closure and lock, not during the calibration.

**Fix.** Closure now also waits for a count window in which the word moved by
less than half a cell, and the re-centring request is watched during the
calibration too, where it aborts it. Both cases then end in status 4 with lol
set, and every lock case calibrates a settled loop.

**Run.** Logic bench (benches/logic.py), cases lock_ff_28 and slow_ring, before
and after the change.
