# loop bench: the transistor ring keeps speeding up through the ten cycles

**Symptom.** With the word corrected from the transistor ring's own frequency,
the ten cycles at ff start within 5 ps of the BBPD's zero, but the phase before
the step still moves (-0.5, -4.1, -0.1, 2.6, 2.0 ps, a fitted drift of 2.10 ps a
cycle over the last four edges), and after the step the response stops near
-11.4 ps from the seventh edge on while the cycle model goes on to -1.2 ps.
lock_correction reads 22.8% and model_agreement 20.3%, the whole difference
coming in the last four cycles.

**Cause.** The ring's own frequency is not constant over the 150 ns run. With
the proportional path (Kvp times the mean vp of each divider period) and the
DAC's code (the tail filter node over the cell's step) taken out, the ring of
the ten cycles runs -149, -64, -1, 59, 156 and 204 ppm off 3.2 GHz in the first
six divider periods and 164 to 226 ppm in the last six. The ring run with vp
held shows the same rise in the same deck (3.20097 GHz from 15 to 25 ns, 3.20138
from 25 to 35 ns and 3.20160 from 35 to 45 ns). At tt the ring of the ten
cycles runs from -126 to +542 ppm, and the held-vp ring run rises by 583 ppm
from its 15 to 20 ns window to its 40 to 45 ns window. The same tt ring deck
with 30 kohm from every bank switch node to vss, a diagnosis only, rises by
209 ppm over the same windows. About two thirds of the drift is therefore the
band bank's floating switch nodes (ring_core-bank-drift), and the rest the
ring's start from its kick, which has not settled within 45 ns. The
proportional path holds an offset Δf at an error
Δt = Δf Tref / (Kvp Icp Rp), with Kvp Icp Rp = 712 MHz here, so every 100 ppm
moves the phase by 4.5 ps, and a ring that speeds up by about 370 ppm over the
run cannot stay at one phase on any single word.

The cycle model, given the same per-period offset less its mean over the four
pre-step periods, follows the transistors within 4.9% of the step at ff (-50.9
to -8.9 ps against -51.8 to -11.4 ps), against 20.4% without it, and within
2.8% at tt, against 37.8%. The difference therefore lies in the ring's drift,
not in the model's dynamics.

**Fix, open.** The bank's switch nodes need a DC path, which is the design fix
already held back under ring_core-bank-drift, and the ten cycles need a ring
that has finished its start. Until then the ring's offset can be given to the
model as measured, from a held-vp ring run over the ten cycles' whole span
(about 115 ns more of the full deck, near 1,100 CPU s at ff). Reading the
offset from the ten cycles' own record instead would leak any Kvp error into
both sides of the comparison, so it stays a diagnosis here.

**Run.** Loop bench at tt and ff on commit fcdd7df (`signoff sim`, scratch
runs loopstart_tt and loopstart_ff, machine shared), their ten_cycles.dat and
ring.dat, the cycle model rerun from them by hand, and the tt ring deck with
the bank resistors (scratch run bankdc, 479 CPU s).
