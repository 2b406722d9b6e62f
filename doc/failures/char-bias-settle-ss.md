# characterise: bias settling run stopped at ss

**Symptom.** The model bench at ss stopped in its bias settling run with "Timestep too small" at 214 ns, 104 ns after the end of the supply ramp, on the start-up HBT xbias.xqp1.

**Cause.** The run used trapezoidal integration with a 50 ns print step and a 200 ns step cap. The same failure came back with the bias bench's own steps (5 ns, 100 ns cap), and it went away with Gear integration or with a 10 ns cap, so trapezoidal integration with a long step on the start-up branch is the likely cause. Which node rings was not looked at.

**Fix.** The run uses Gear integration with the bias bench's steps. The ring reference then settled to 0.1% in 156 us at ss in 4.9 CPU s. The run holds no oscillator, so Gear's damping costs no accuracy here.

**Run.** The model bench at ss through signoff sim (schematic, reduced spine lines), then its bias_settle deck alone by hand with trap at 5 ns and 100 ns, with Gear at 5 ns and 100 ns, and with a 10 ns cap with and without Gear (44 CPU s each, both passed).
