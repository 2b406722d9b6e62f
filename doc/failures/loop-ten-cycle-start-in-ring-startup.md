# loop bench: the ten cycles' first edge fell inside the ring's start-up

**Symptom.** With the bank's switch nodes held and the word read on the
transistor ring, the ten cycles at ss placed the first full divider edge
3.5 ps from the BBPD's zero, and the next edge came 30 ps early. The
pre-step phases read -3.5, -33.2, -31.2, -24.9 and -19.6 ps, a drift of
4.70 ps a cycle over the four edges that the logic takes, against the 2 ps
aimed at. ff read 2.46 ps a cycle (-0.5, -6.8, -3.0, 0.1, 0.3 ps) and tt
1.40 (0.5, -4.8, -3.4, -1.0, -1.0 ps).

**Cause.** The loop took the divider's first full edge after 1 ns, and at ss
that edge came at 4.0 ns, while the ring was still starting from its kick
(start-up 6.3 to 8.0 ns on the osc bench). Through the first divider period
the ring ran about 0.4% fast (3.230 GHz at 2.5 ns, 3.206 GHz at 7.5 ns,
3.198 GHz from 20 ns on), and the first pump event raised vp by about 15 mV,
so the second edge came 30 ps early and the proportional path then pulled the
phase back by about 5 ps a cycle. That pull-in, not a frequency offset, is
what the drift read. At tt the first edge came at 8.1 ns, later in the
start-up, and moved only 5 ps.

**Fix.** The loop takes its first edge after 10 ns. The divider's edge before
it meets a lone reference pulse, as a partial count's edge did before, so the
first pump event also falls before the first edge the loop takes. The start
runs are 22 ns long. On the same commit the pre-step drift reads 0.66 ps a
cycle at tt (0.5, 0.2, 1.7, 2.8, 2.1 ps), 1.22 at ss (-3.5, -12.7, -13.0,
-10.9, -9.3 ps) and 1.26 at ff (-0.5, 1.5, 3.8, 5.6, 5.1 ps); the start runs cost about 160 CPU s more a corner and the
ten cycles about 70 s more.

**Run.** Loop bench at tt, ss and ff (`signoff sim`, scratch runs loop_X and
loop2_X, the three corners side by side), the ss ten cycles' ring frequency
and vp read from its ten_cycles.dat in 2.5 ns windows.
