# pump: oscillator gain read inside the ring's start-up drift

The pump bench reads Kvp from one ring run in which vp steps between Vcm - 50 mV and Vcm + 50 mV. The ring is not settled in the 36 ns that the CPU budget allows: at tt the ring_core under redesign drifted by -33 MHz between the first and third windows, against a step of about 20 MHz. With three windows (low, high, low) the bench took out a straight-line drift and read 0.15 GHz/V at tt, and the same circuit gave 0.21 GHz/V once the curvature was removed.

The bench now steps vp low, high, low and high every 9 ns and reads 8 ring periods from 5 ns after each step. The third difference of the four frequencies removes any drift up to a quadratic and keeps four times the step's frequency change. It prints the drift between the two low windows, so that a ring that has not settled can be seen.
