# pump: BBPD decisions out of order near the zero

The pump bench finds each BBPD zero from ramps of skew, every decision following a preset cycle with div 200 ps late. At ff the last ramp (1 ps steps about code 12) returned early, late, early, late at -6, -5, -4 and -3 ps, and the bench stopped because the decision did not change exactly once. Within about a picosecond of the zero the transient does not resolve the decision reliably, at a largest step of 20 ps.

The zero is now taken from the count of early decisions along the even ramp, which equals the midpoint of the change when the decisions are in order and moves by at most one step for a single decision out of order. A ramp with more than one bounce, or one that does not start early and end late, still fails.

The BBPD keeps a memory of its last decision. A scratch run at tt with the pump bench's detector deck, code 10 and 2 ps steps put the zero at 3 ps after a late preset cycle and at 9 ps after an early one, so about 6 ps of hysteresis. The pump bench and the pfdbbpd bench both use the zero after a late decision. If the closed loop settles at the middle of that band, the offset left after trim at tt is about 7 ps rather than 3.3 ps, still inside the 15 ps budget. The pump bench does not run that case.
