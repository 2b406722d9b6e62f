# osc: no operating point with slow devices and fast passives

**Symptom.** The osc bench with ss MOS devices and HBTs (wcs) but resistors and capacitors at bcs (2.375 V, 125 °C) stopped in its first operating point after 7 CPU s. Dynamic and true gmin stepping and source stepping all failed, then "Transient op failed, timestep too small", with every node at NaN. The log carries "The temperature limiting function received NaN", which comes from the HBTs' self-heating.

**Cause.** Not found in full. The operating point of the same netlist (band 31, code 27) converges when any one of these is changed: self-heating off on every HBT (`selft=0`), HBTs at typical, rppd at typical, or 27 °C. In the converged point with self-heating off the ring draws 22.8 mA from its supply, as at tt, and its tail node sits at 0.32 V. So the circuit has an operating point, and the solver loses it through the HBTs' thermal nodes at 125 °C. More iterations and steps (`itl1=1000`, 100 gmin and source steps), `rshunt=1e12` and `gmin=1e-10` did not help.

The whole deck run by hand with self-heating off then passed its operating point but stopped at 2.17 ns with "Timestep too small" on xbias.xqp1, a bias core HBT. That is the stall at 125 °C of crossing-osc-fast-hot and osc-hot-drift-timestep. With a 3 ps cap as well it ran on and stopped at 27.04 ns on aux_buf xqb1 of the third dummy, at the same band step from 22 to 21 and the same instant as the fast and hot crossing. Up to there its code-27 curve read 3.984 GHz in band 31 and 3.340 GHz in band 22 (self-heating off).

**Fix proposed.** Give the bench a start that does not rest on a cold operating point solve, for example the supply ramp that the bias bench uses, or nodesets on the ring and bias nodes from a converged point. The bench also needs the step treatment at 125 °C that the fast and hot crossing needs. Whether the ring's rows hold here must then be read from a full run with self-heating on.

**Run.** osc bench through signoff sim with a scratch configuration whose corner is process ss, hbt wcs, res and cap bcs, 2.375 V and 1.14 V, 125 °C (7 CPU s, stopped). Operating points of its netlist by hand in eight variants (about 2 CPU s each), and the whole deck by hand with self-heating off, at 5 ps (9 CPU s, stopped) and at 3 ps (65 CPU s, stopped).
