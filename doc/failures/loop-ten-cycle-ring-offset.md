# loop bench: the ring on transistors runs off the settled word in the ten cycles

**Symptom.** With the start at lock, the ten cycles still miss lock_correction and model_agreement at ss and ff. At ss the phase error went from -8.6 ps at the first edge to -34.7 ps at the second and, after the step, came to rest near -35 ps instead of returning to the placed -8.7 ps (step_residual_pct 44.0, step_error_pct 37.3 from a locked model start, 66.1 from the transistors' own start). At tt, with the start fixed, the response stopped near -17 ps from the sixth edge after the step while the model went on to -5.7 ps (step_error_pct 22.6). At ff it fell by about 6 ps a cycle before the step (-4.5, -23.2, -29.9, -35.3, -41.8 ps) and the response ended 28.8 ps short of its start (57.6 and 50.8%).

**Cause.** The ring is faster than the settled word makes the fitted ring. Taking the proportional path's own correction out of each divider period (Icp Rp Kvp over N, 0.22 of the error a cycle) leaves a ring that runs about 600 to 800 ppm fast at ss after the first 50 ns and about 1400 ppm fast at ff, 0.3 to 0.75 of a DAC cell. The cycle model holds no such offset, so the comparison reads it as a model error. Run from the transistors' own state with the EFM3 on or off, the model moves by less than 1% of the step, which rules out the start and the quantisation. The tail filter's start is not the cause. Its .ic comes from the tail deck, whose diode node (sum) sits 0.08, 0.30 and 0.34 mV above that of the whole loop at tt, ss and ff, but the recorded filter node moved only 0.080 mV over the ten cycles at ss (ten_filter_drift_mv), 0.033 of a cell or about 65 ppm, and the ring's oscillation moves the mean of the diode node by less than 0.015 of a cell. The offset is not explained. The ring characterisation stands an aux_load dummy for the divider's first stage and drives vp from a source, where the ten cycles carry cml_div2 and the pump, and the ring's start from a kick may still be drifting.

**Fix, partial.** The model now starts at the first edge that the logic takes, from the transistors' error there, and both sides are read less their mean over the two edges before the step. The old figure, from a locked start, is still printed as step_error_from_lock_pct. The ten cycles record the tail filter node, and ten_filter_drift_mv gives its move over the run. The offset itself is still open.

**Run.** Loop bench at ss and ff (`signoff sim`, scratch runs loop2/ss, loop2/ff, loop2/ss2 and loop2/tt2), ten_cycles.dat, and the cycle model rerun from those states (build/scratch/loop2/model_cmp.py).

**Later run, Ki = 6.** With the register's reset Ki raised to 6, the ten cycles
at tt left 28.6% of the step and differed from the model by 23.2%. The
transistor response followed the model for five edges (-50.9, -43.0, -33.4,
-25.9, -20.8 ps against -49.9, -40.7, -31.4, -23.9, -18.1 ps) and then stalled
near -14 ps while the model went on to -2.7 ps. The pump's return path was
checked as a cause. Rp returns the charge to vdum, the Vcm buffer's output,
whose impedance in an AC run of the characterisation's own pump deck rises as
about 10 µH to a peak of 685 Ω at 18 MHz (14% of Rp). Taken into the time
domain, it changes a kick's shares of vp in the periods after its edge from
0.871, 0.091, 0.010, 0.001 (the ripple pole alone) to 0.916, 0.124, -0.022,
-0.026, -0.012, a few percent of the kick, which is too little to explain the
stall. A larger vdum capacitor only moves the peak lower and higher (765 Ω at
15 MHz for four times the area), so it was left as it is.

**Run, later.** Loop bench at tt (`signoff sim`, scratch run ki6_tt), its
pump_rest deck rerun with v(vp) and v(xcp1.vdum) written out over the AC sweep,
and cp variants in a scratch copy of its cells.
