# loop: the operating point failed once bias had its dummy outputs

Three mirror outputs for the aux_load dummies were added to bias. The closed
loop's start run at tt then stopped at its initial time point with a time step
too small in the first ring pair (xq0a1), after gmin and source stepping had
failed. The osc bench, with the same bias, still converged. Terminating the
new outputs in a copy of the dummy's input diode did not help, and the same
deck with the bias of the first loop converged.

Fix: the loop decks carry `.option rshunt=1e12`, a 1 Tohm shunt on every node,
with which the operating point converges and the first divider edge comes at
2.46 ns. The unused dummy outputs of the one-tap loop still end in input
diodes.

Runs: the loop bench's start deck at tt with the new bias, with the diode
terminations, with the bias of the first loop, and with the shunt. A run
without KLU was started but its result was lost.
