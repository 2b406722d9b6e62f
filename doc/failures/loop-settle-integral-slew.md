# loop bench: the settling run's last 20 decisions are one-sided

**Symptom.** At tt with both channels and the settling run cut to 800 ns, N = 28 gave 44 late decisions and then 36 early ones to the end, and N = 32 gave 69 late and then 11 early, so neither had both decisions in its last 20 cycles. The mean phase error stayed between -2 and -8 ps from 150 ns on. At ff and 1200 ns, N = 28 gave 54 late decisions and then 66 early ones to the end. At 1200 ns the earlier N = 32 runs also ended one-sided at tt and ss.

**Cause.** The integral path steps 2 LSB a cycle, and each LSB moves the static phase error by only about 0.05 ps through the proportional path, so a preset word 90 to 250 LSB off the BBPD's zero takes 45 to 125 cycles to slew across it, and the tail pole (about 11 cycles) then carries it on past the zero for many more. The preset now takes vp where the pump sits at the BBPD's zero (a pump-only run, vp_lock_v), but the settling run still settles about 0.4 mV lower at tt, a few picoseconds of difference between the detectors' zeros with the fitted divider's buffer and with the pump run's refbuf, which is worth about 90 LSB.

**Fix.** Not found in this round. The settling run stays at 1200 ns. A preset within about 10 LSB, or the BBPD zero measured with the fitted divider's own buffer, would let the decisions mix within the first 30 cycles.

At 1200 ns and every corner (scratch runs loop2/tt, ss, ff) the decisions of five of the six settling runs crossed once, between cycles 24 and 72, and then stayed early to the end. Only N = 28 at ss turned back, after 85 early cycles, and read 7 minority decisions. One swing of the integral path therefore lasts near 85 cycles, far longer than the 20-cycle window, and a shorter run cannot be cut without losing the row by chance. A fitted divider whose output goes through refbuf, as the pump's lock run drives its divider input, settled at 0 to -1.3 ps in place of -7.5 ps at tt but still gave 13 late and then 27 early decisions in 400 ns (scratch deck loop2/fitbuf, 85 CPU s), so it was not taken.

**Run.** Loop bench at tt (`signoff sim`, scratch runs tt3 and tt4, settle_28.dat and settle_32.dat at 800 ns) and at ff (scratch run ff2, settle_28.dat at 1200 ns).
