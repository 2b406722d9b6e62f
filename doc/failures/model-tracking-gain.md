# model: Ki of 2 was set at 6 MHz per cell

The tracking gain of 2 LSB came from a cycle loop that took 6 MHz per cell by
hand and no ripple pole. With the measured step (10 MHz per cell on the
example), the bang-bang limit cycle alone grows by about 4.2 ppm a LSB.

Fix: Ki is chosen from the characterisation's cell step on every run, as the
largest gain whose limit cycle, and every smaller gain's, keeps the 20-cycle
mean within 50/3 ppm at both channels. On the example this is Ki = 3
(14.2 ppm), while Ki = 4 passes the limit. The logic's reset value of Ki
(2) must follow.

Run: model, example characterisation (test input), three fractions, 9000
cycles each, both channels.
