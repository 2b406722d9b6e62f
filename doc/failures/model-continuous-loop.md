# model: the continuous loop set the trim target too low

**Symptom.** The trim aimed at Icp·Rp·Kvp = 2π·3.3 MHz·N from the continuous loop (a half-period delay and the full ripple pole), which read 3.95 MHz and 78.5° at tt and N = 32. The sampled loop on the same figures reads 3.72 MHz and 80.8°, so the trimmed loop sat below the 4 MHz of the specification.

**Cause.** The pump's charge lands at the reference edge and about 92% of its effect on vp falls within that period. The half-period delay of the sampled integrator already holds most of the ripple pole's lag, and the continuous form counted it twice. It also left out the Kvp step response, whose slow part (12% after 5 ns) takes about 2° of margin and lifts the -3 dB point.

**Fix.** Bandwidth and margin come from the loop at the reference edges (linear_loop.py), with the kick spread over periods by the ripple pole and the Kvp step response, one period of logic delay, the DAC hold and the tail pole per period. The cycle loop carries the same pieces, and its transfer under a small phase modulation of the reference matches the sampled loop. The target moved to F = 3.48 MHz (numerator 27988), which gives 4.00 MHz and 80.5°.

**Run.** Python only, on the tt schematic figures (Kvp 0.56 GHz/V, step shares 0.48, 0.82, 0.88, 1.0 at 1, 3, 5, 20 ns, Rp 4.94 kΩ, ripple pole 39 MHz, 5.9 MHz a cell, tail pole 1.46 MHz, Ki = 5, σe = 5.24 ps from the example's noise), about 4 CPU s.
