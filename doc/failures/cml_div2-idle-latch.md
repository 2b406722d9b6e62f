# cml_div2: idle copy and cold operating point stall the transient

The first div testbench held a second cml_div2 pair for the range sweep, parked
with a static clock while the chain ran. In the crossing run at ff, 2.375 V and
125 C the parked copy stopped the transient at 0.5 ns with "Timestep too small"
in its hold pair, after the VBIC self-heating limiter reported NaN. A holding
latch with no clock edge starts at the symmetric operating point and never gets
a kick to leave it. The parked copy was removed, and the sweep now reads the
first stage of the clocked chain, whose real load is the second stage.

The crossing run at ss, 2.375 V and -40 C with wcs HBTs then failed in the
transient operating point at the input follower, although a plain op converged
with gmin at 1e-11 S or rshunt at 1e10 ohm. Setting gmin to 1e-11 S in the
testbench broke the operating point at tt after the first reset, and so did
loading div with the pfd and bbpd cells, so both were taken out again. The operating point that did converge there
showed 0.55 V on the latch tail node, so headroom is not the cause. The cold
failure was later traced to the counter's TSPC output, which floats while the
clock is low (note div78: the TSPC output floats and stops the operating point
at -40 °C), not to the latches.
