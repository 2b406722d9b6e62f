=============================
arnica-spine design review
=============================

1. Findings on the plan
=======================

The plan was reviewed against the specification before any circuit was drawn,
by working concrete cases through it at the worst corner with real loads. The
table below keeps each finding with its failing case, its severity, the fix that
was taken into the plan and the test or run that covers it. A finding whose
covering run does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The crossover Icp·Rp·Kvp/(2πN) was set to 4 MHz, but the closed loop's
       -3 dB point then lies near 5.2 MHz because of the sampling delay and the
       ripple pole, past the 5 MHz limit before any trim error.
     - high
     - The trim targeted Icp·Rp·Kvp = 2π·3.3 MHz·N from the continuous
       model, and now targets 2π·3.48 MHz·N from the sampled loop (case 30).
     - The bandwidth and phase_margin rows on the model bench at every corner
       and both channels.
   * - 2
     - Counting at tail codes 8 and 24 measured the DAC's gain, not the
       proportional gain, with ±12 to 25% count error.
     - high
     - The trim freezes the integral path, holds the pump on at a small code in
       each direction and counts over 2000 reference cycles.
     - The trim module (rtl/trim.sv) runs in the logic bench, which checks
       its code against the plant's loop gain at every lock case. The model
       runs the same integer trim on quantised counts.
   * - 3
     - A constant-gm tail current rises with temperature, so at a fixed code the
       ring leaves the 3 to 27 window after about 13 K.
     - high
     - Ring tails and DAC take a temperature-compensated reference, the bank has
       5 bits, and drift at a fixed code is budgeted at 300 ppm/K.
     - The osc bench prints the drift at a fixed code from -40 to 125 °C
       (osc.drift_ppm_per_k). The model bench's 60 K ramp case, on the drift it
       measures at the corner, holds phase lock both ways at tt, ss and ff
       with codes 3 to 26.
   * - 4
     - A binary band search ending one band low needs up to +19 codes from code
       16, past 27, so the loop pins and the search repeats.
     - high
     - 2000-cycle count windows, a last comparison of two bands, tail preset 15,
       37% design overlap and a re-centring step.
     - The logic bench's lock cases at both channels and its re-centring and
       drift cases. The band_overlap row is run by the osc bench.
   * - 5
     - Tail current noise turns into frequency noise at the carrier; a bare
       constant-gm core (9·10⁻⁸/√Hz) alone costs 5.4 ps.
     - high
     - The ring reference is degenerated and filtered at 20 kHz or below.
     - The tailnoise bench prints the relative noise of the ring reference at
       100 kHz and 1 MHz against 4·10⁻⁸/√Hz. The jitter row needs the model
       bench (pending).
   * - 6
     - The integral path settles at the BBPD's zero, so any offset to the PFD's
       zero makes the pump deliver net charge each cycle; 50 ps reaches -35 dBc
       at N = 32.
     - high
     - A 4-bit delay trim on the BBPD's div input holds the two zeros within
       15 ps, and the pump bench drives the pump with the measured offset.
     - The pfdbbpd bench prints the offset before and after trim at its corner.
       The reference_spur row needs the pump bench (pending).
   * - 7
     - With kit flip-flops the PFD's reset pulse is 0.21 to 0.48 ns, not 0.1 to
       0.2 ns; with 5% pump mismatch the offset is 21 ps.
     - medium
     - Reset pulse budget 0.2 to 0.5 ns and pump mismatch at Vcm of 2% or less.
     - The pfdbbpd bench prints the reset pulse; the cp bench prints the
       mismatch at Vcm and over the swing.
   * - 8
     - The frequency counter's handshake waits forever without a divider clock,
       and a stopped divider leaves lock asserted.
     - medium
     - Every handshake has a timeout of two windows that reads as a zero count
       and raises loss of lock.
     - The logic bench's "no divider clock" and "divider stops after lock"
       cases.
   * - 9
     - The transistor loop may not fit the CPU budget (20 to 40 CPU minutes a
       corner estimated).
     - medium
     - The first loop records its CPU time at tt; over 30 minutes a corner the
       split form replaces it.
     - The loop bench prints cpu_s. At tt the 850 ns closed-loop transient
       took 4479 CPU s (75 minutes), over the budget, so the split form is
       still to be built (pending).
   * - 10
     - HBT mismatch is 10% of area per instance, so a single-instance pair gives
       a 3σ far-tap spacing error of about 4°, the whole limit.
     - medium
     - Every signal-path HBT in ring_core, aux_buf and spine_drv is four
       repeated instances.
     - Held in the circuit files; the phase_spacing row needs the spread bench
       (pending).
   * - 11
     - A large acquisition gain (16 LSB or more) gives a 60 to 230 ppm
       bang-bang limit cycle, so lock within 50 ppm waits for a gear shift.
     - medium
     - The loop runs at the tracking gain (Ki = 6 LSB, the register's reset)
       from closure on.
     - The loop bench runs at the register's reset Ki from closure on; the
       model bench runs at it and prints the largest Ki whose limit cycle
       stays within 50/3 ppm (ki_limit_lsb).

2. Cases found after the plan
=============================

Three further cases were found by reading the plan and the specification. The
table below keeps each with its state.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The ring reference is filtered at 20 kHz or below, but start-up was
       budgeted at 1 µs. A band search that starts after 1 µs counts with the
       tail about 32% low, moves to the faster half and lands near the wrong
       band.
     - high
     - The sequencer must wait for the filtered ring reference to settle to
       0.1% at the slowest corner before the band search. The bias bench
       measures that time (bias.ring_settle_us).
     - The sequencer waits 16000 reference cycles (160 µs) before the band
       search, against 129 µs at tt and 157 µs at ss from the bias bench. The
       model's cold-start case shows that without the wait the search lands
       four bands off.
   * - 13
     - Nothing on the chip sets the BBPD delay trim, so a part keeps an
       arbitrary code while the pump bench picks the best one; at N = 32 an
       offset above about 72 ps exceeds -35 dBc.
     - high
     - A calibration in lock alternates two pump codes and moves the delay trim
       until the accumulator's mean stops moving; the pump bench will use the
       code that it finds.
     - rtl/bbpd_cal.sv, with the logic bench's case of a BBPD zero 30 ps
       early. The pump bench takes the code whose BBPD zero lies nearest the
       PFD zero, which is where the calibration stops.
   * - 14
     - The pump current came from the constant-gm core, so a trim made at one
       temperature leaves the bandwidth at 1.7 to 9 MHz at the other extreme.
     - high
     - The pump reference (ibcp) now comes from the temperature-compensated
       reference, and the Gm's transconductance is set by an rppd resistor like
       Rp, so Icp·Rp·Kvp holds over temperature without a new trim.
     - The bias bench prints the pump reference's drift (bias.cp_drift_pct).
       The model's case that trims at one extreme and judges at the other runs
       on test characterisations only, until the model bench feeds it two
       corners (pending).

3. Review of the first closed loop
==================================

The landed netlists, benches, logic, model and the tt loop's logs were read
for faults, and the findings were checked against the files and against runs
of the cp and pfdbbpd benches at ss and ff. The table below keeps each finding
with its state. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The tt loop ends 551 ps from the reference with every BBPD decision
       early, so it is held by the proportional path alone and is not phase
       locked.
     - high
     - The settling run presets the accumulator word from its own
       characterisation, and lock means a mean phase error within 25 ps with
       both decisions present in the last 20 cycles.
     - The loop bench's settling run (split form) presets the word from the
       ring characterisation at the pump's resting vp and prints both figures,
       the project's rows loop_phase_lock (met: 2.4, 5.0 and 5.0 ps at tt, ss
       and ff, worse channel, after 1.2 µs at Ki = 6) and loop_decisions
       (missed: five of the six channel runs hold one decision in their last
       20 cycles, because one swing of the integral path outlasts the window;
       pending after three recorded attempts).
   * - 16
     - The osc bench measures inside the ring's start-up transient, which
       decays with a time constant near 125 ns, and reads Kvp 1.2 ns after a
       vp step.
     - high
     - The ring's frequency must settle to 0.1% within 50 ns of start by a
       change in the circuit, and Kvp is read at least 5 ns after a step.
     - The DAC current is now filtered on the PMOS mirror's gate line, and
       the tail gate line is a 0.8 mA diode that absorbs the start-up kick in
       about 2 ns. The osc bench prints osc.startup_ns (the project's row ring_startup, 50 ns at most;
       12.0 ns at tt, 12.7 ns at ss and 10.8 ns at ff, schematic, in
       signoff sim of the osc bench), reads every figure
       after a pre-roll, and reads Kvp 5 ns after its step.
   * - 17
     - The band bank cannot reach 3.3 GHz at ss or 2.7 GHz at ff, because the
       tuning ratio at tt is 1.62 against the 1.83 needed.
     - high
     - Faster tails and followers and a wider bank, with wire loads estimated
       from a floorplan.
     - The range rows on the osc bench at tt, ss and ff. Wire loads come from
       a compact floorplan (12 fF on a ring node, 9 fF on a follower output,
       7 fF on a tail, and each bank cap's bottom plate); the follower sinks
       were doubled and the tails raised to about 3.2 mA to meet them.
   * - 18
     - The loop's ring drives one of four spine lines, so its stage delays
       differ by about 10% and the ring runs about 5% fast.
     - medium
     - pll_top carries four spine drivers with their lines, and bias gives the
       dummy loads their own outputs.
     - pll_top now carries the four spine drivers with their 1 mm lines and
       four taps each, and the dummies sit on their own bias outputs. The loop
       bench's ring characterisation and ten cycles on transistors both see
       these loads.
   * - 19
     - The model took 6 MHz per cell by hand, against 8.7 to 10.2 MHz
       measured.
     - medium
     - Every model parameter comes from the block characterisation at the same
       corner (model/arnica/blocks.py), and Ki is chosen from the measured
       cell step.
     - The model's tests, and the model bench, which characterises every
       block at its corner and feeds every model row. Ki is the register's
       reset of 6, the largest gain whose limit cycle stays within 50/3 ppm
       at tt and ss (7 at ff, model bench's ki_limit_lsb).
   * - 20
     - The pump code that meets the trim target is 28 at tt and N = 32, and
       beyond 31 at ff.
     - medium
     - Icp is brought onto (code+1)·12.5 µA at every corner, and the ring's
       Kvp must lie between 0.43 and 1.68 GHz/V so that the code stays within
       4 to 27 at every corner and both channels.
     - The cp bench prints Icp at codes 0, 3, 15 and 31 at each corner, within
       2.1% of the step. The pump bench now reads Kvp at each channel's own
       band, 12.5 ns after each vp step, and prints both codes as the project's
       rows pump_code_28 and pump_code_32: 18 and 18 at tt, 16 and 14 at ss,
       13 and 19 at ff (schematic, `signoff sim` of the pump bench). At band
       16 and 5 ns after the step it had read 0.38 GHz/V and code 27.
   * - 21
     - Ring HBTs see about 1.7 V (tt) and 1.9 V (ff) against the kit's vce_max
       of 1.6 V.
     - medium
     - Every ring HBT within 1.6 V at every corner, shown by an osc run with
       the kit's warnings and a printed largest Vce.
     - The osc bench prints osc.vce_max_v with the kit's warnings on (the
       project's row ring_vce, 1.6 V at most). Not met: an off pair sees two Vbe by construction
       (2.2 V at tt, 2.3 V at ff), so the fix needs a cascode with a smaller
       clamped swing (pending, ring_vce).

4. Review of the corners work
=============================

The netlists, benches, logic and model landed by the corners work were read
for faults, with short runs of the Gm, the ring's step response and the
proportional input's noise. The table below keeps each finding with its
state. The figures are from `signoff sim` of the named bench at tt, ss and ff
on the schematic. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The pump's always-on source and bank A, the half-VDDA dividers of the
       pump's Vcm and of the Gm's vref, and the Vcm buffer reach vp at full
       duty, while the model weights the pump by its reset share: 68 nV/√Hz
       at 1 MHz and 422 nV/√Hz at 10 kHz at ff.
     - high
     - The Gm's vref divider is 2 MΩ a leg with 10 pF to each rail (pole
       near 8 kHz), the Vcm divider feeds 4 pF through triode devices (pole
       9 to 26 kHz), and the bank, source and buffer devices are longer. The
       model takes the density from `.noise` of v(vp, vref) at full duty.
     - The cp bench prints the density: 83.8, 94.8 and 75.1 nV/√Hz at
       100 kHz and 57.0, 68.5 and 47.4 nV/√Hz at 1 MHz (tt, ss, ff), against
       141, 156 and 125 and 73.2, 85.5 and 62.7 before. At 1 MHz the source
       and the bank units are now thermal-limited. The model bench takes
       the density from its own `.noise` of v(vp, vref) at full duty by
       source group (pump, Vcm, Rp, vref, Gm, other) into the jitter row:
       1.5 to 1.8 ps at tt, ss and ff against the plan's 1.0 ps line
       (pending, cp-vp-noise), with the jitter row met at 3.9 to 4.4 ps.
   * - 23
     - The tail pole leaves 1 to 2 MHz at ss (0.78 MHz), because the summing
       diode's 1/gm sits in series with the filter resistor.
     - high
     - The filter resistor is raised to 9.7 kΩ with 7.4 pF, and both mirror
       devices are degenerated, so the diode's share of the resistance falls
       from about 30% to 12%. The passives alone move the pole by 0.65 from
       ff to ss.
     - The locked row tail_pole on the osc bench, from a code step and a fit
       of the filter resistor's current: 1.46, 1.18 and 1.82 MHz.
   * - 24
     - The bias's CTAT and PTAT devices and the aux_load dummies exceed the
       kit's vce_max of 1.6 V (1.73 to 1.76 V at ff).
     - medium
     - NMOS cascodes on the PTAT and CTAT collectors, and the dummies'
       clock-pair collectors on an HBT diode as in cml_div2.
     - The vce bench reads every HBT of the IP from the netlists (267 at
       present) over an operating point and 4 ns of oscillation. The project's
       row hbt_vce_outside_ring is met (1.534, 1.474 and 1.595 V, aux_buf),
       and hbt_vce is missed by the ring (2.19, 1.89 and 2.23 V, pending).
       A ring without followers kept every ring HBT under 1.0 V but missed
       Kvp at ss and ff and the step per cell at tt (failure note
       ring_core-vce-topology-attempt), so the ring keeps its followers.
   * - 25
     - The pump code comes from a typed-in 12.5 µA unit, so Icp·Rp·Kvp lands
       8% low at ss and 12% high at ff.
     - medium
     - The pump bench and the loop bench force the pump at the trim's code 3
       on the real bias, read Icp and Rp, and apply the logic's own integer
       trim to the counts that it would read.
     - The rows pump_code_28 and pump_code_32: 17 and 18 at tt, 16 and 15 at
       ss, 11 and 17 at ff, each landing within 3% of the trim target.
   * - 26
     - The osc bench holds vp at 1.25 V while the Gm's vref is vdd/2, and the
       loop is closed at N = 32 only.
     - medium
     - The osc bench holds vp at vdd/2 and steps it 0.1 V up from there.
     - range_low, range_high and band_overlap on the osc bench. The loop
       bench now closes N = 28 and N = 32 at every corner, each at its own
       band, Kvp, cell step and pump code, and the rows lock and
       loop_phase_lock read the worse channel: 12.7, 10.1 and 21.8 ppm and
       2.4, 5.0 and 5.0 ps at tt, ss and ff at Ki = 6.
   * - 27
     - The ring's Kvp settles slowly (0.39 GHz/V 3 ns after a step against
       0.55 settled at tt) and its first response may start the wrong way.
     - medium
     - The Gm's sink gate line is driven by a shorter diode, the vref kick is
       held by the new divider, and the tail diode carries twice the current,
       which halves the kick that the tails' gate-drain capacitance gives the
       tail gate line. The rest of the lag is that kick and the follower
       sinks on the same line (failure note ring_core-kvp-slow-settling).
     - The osc bench prints Kvp 1, 3, 5 and 20 ns after its step: 80 to 85%
       of the settled gain at 3 ns at every corner, against the 90% aimed at,
       and no wrong-way start in ±50 mV steps (pending, ring_core-kvp-lag).
       The model bench reads the step response 0.5 to 12 ns after a step both
       ways at every corner, the model's sampled loop and cycle loop carry it,
       and the loop bench's fitted ring holds it as a direct share and two
       lags. model_agreement is still missed (23.2, 67.0 and 73.3% at Ki = 6,
       pending after three recorded attempts).
   * - 28
     - The divider chain's bench fails its operating point at -40 °C.
     - medium
     - The counter's TSPC output floated while the clock was low, so a weak
       keeper now holds it.
     - The project's rows divider_cold_32, divider_cold_28, divider_cold_duty,
       divider_cold_fmin and divider_cold_fmax on the div bench at each
       corner's process and supply at -40 °C.
   * - 29
     - The ring is characterised three times a corner, and CI is over its CPU
       budget before the model joins it.
     - high
     - One characterisation module and shorter benches.
     - benches/characterise.py is the one characterisation module, called by
       the model and loop benches, and its ring and pump functions by the pump
       bench; no bench module imports one that imports it back (a test). The
       osc bench takes 285, 261 and 353 CPU s, the pump bench 207, 210 and
       263, the model bench 436, 437 and 560 and the loop bench 1961, 1722
       and 2262 at tt, ss and ff, so the pump, model and loop benches are
       still over their budgets (pending, bench-pump-cpu, bench-model-cpu and
       bench-loop-cpu). The whole CI run's CPU time is in the README.
   * - 30
     - The linear model counts the ripple pole's lag twice, so the trim
       target lands the loop about 12% under 4 MHz.
     - medium
     - Bandwidth and margin from a loop with exact sampling, and the trim
       target moved to place its -3 dB point at 4.0 MHz.
     - The model's loop is now sampled (z-domain) with the pump's kick spread
       through the ripple pole and the measured Kvp step response, and a test
       shows the cycle loop's own transfer under a small sinusoidal phase
       modulation of the reference agreeing with it within 3% at 0.5, 2, 4
       and 8 MHz. The trim target is 2π·3.48 MHz·N (rtl/trim.sv, numerator
       27988). The model bench gives 3.79, 3.80 and 3.69 MHz and 80.9°,
       80.2° and 80.5° at tt, ss and ff, worse channel, at Ki = 6 (rows
       bandwidth and phase_margin met).

5. Review of the model bench and the split-form loop
====================================================

A later review read the landed design against the specification and the plan,
and two more cases came from a crossing and from the loop bench's own
diagnosis. The first three are taken with the logic and model repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The lock-time row is met by the proportional path alone, while phase
       lock takes 4.7 to 12.8 µs at the corners' offsets and 20.4 µs at half
       a band step.
     - high
     - The logic predicts the closure code from the band search's last count
       and one more count with the tail 8 cells towards the channel
       (rtl/code_predict.sv), trims at that code and closes from it.
     - The project's row lock_phase (model, worst landing half a band step
       off at code 15, both channels): 1.01, 0.92 and 0.91 µs at tt, ss and
       ff in the CI run of commit 89106b3. The logic
       bench's cases landing_tt_32 and landing_ff_28 (phase lock 71 and 25
       cycles after closure).
   * - 32
     - Re-centring can step between two bands forever, because the logic's
       code window (15 cells) is narrower than the band step the overlap row
       allows (19.2 cells).
     - medium
     - A band move loads the old word less the band step measured in counts
       (up) or plus it (down), the window is codes 5 to 25 (21 cells), and a
       fourth move without a lock in between ends in status 11. The model's
       temperature ramp moves bands as the logic does.
     - The logic bench's cases band_gap (19 cells, one move, lock) and
       band_gap_wide (24 cells, three moves, then status 11), and the model's
       ramp_held with re-lock within 5 µs (tests/test_cases.py).
   * - 33
     - The noise model weights the tail and ring sources with sensitivities
       the ring does not have, and counts each ring stage twice.
     - medium
     - The characterisation splits the shared tail noise into the DAC's nd
       line and the Gm's lines, reads each line's pair-current step from a DC
       sweep of the tail noise deck and its frequency step from the tuning
       run, and the model weights each line by its (I/f)·df/dI squared (0.73
       to 0.87 on the nd line, 0.31 to 0.45 on the Gm's lines over the
       corners and channels). The ring terms count four stages.
     - model/tests/test_noise.py (a sensitivity of 0.5 gives a quarter of
       the power of 1, four stages), tests/test_ring_noise.py and
       tests/test_characterise.py (current steps and sensitivities on known
       inputs); the jitter row on the model bench at tt, ss and ff: 3.27,
       3.78 and 3.18 ps with the tail at 2.38, 2.74 and 2.11 ps (CI run of
       commit 89106b3).
   * - 34
     - The ring misses its range at slow devices and -40 °C, because its tail
       node falls to 0.32 V and the tail sinks leave saturation.
     - high
     - Two rings were tried and neither is adopted. The ring without followers
       met the range at every corner and at -40 °C with every HBT under
       1.01 V, but missed jitter at ss and lock time at tt and ff
       (doc/failures, ring_core-vce-second-attempt). Followers from a tap on
       the load met the range but raised aux_buf to 1.76 V and spine_drv to
       1.65 V at ff (ring_core-headroom-taps). The present ring stays, and
       hbt_vce stays pending with both attempts.
     - The project's rows range_low_cold, range_high_cold and
       band_overlap_cold on the range bench at each corner's process and
       supply at -40 °C: met at tt (1.959 to 3.919 GHz, 33.6%) and ff (2.487
       to 4.826 GHz, 55.4%), missed at ss (3.197 GHz and -100%), pending.
   * - 35
     - The band bank's off switch nodes float, and the ring's swing pumps them
       up after a band change, so the ring drifts by 450 to 685 ppm at ff.
     - medium
     - Found and held back. An rhigh resistor from every switch node to vss
       (30 kohm on bits 0 to 2, 15 kohm on bits 3 and 4) cut the bank's share
       to 24 and 5 ppm at 5 ns, but with it the model bench's ISF run lost
       its phase coverage at tt and ff (doc/failures,
       ring_core-bank-node-dc-path and noise-isf-kick-gap-ff), so the
       resistors go into the ring only once the ISF run holds the moving
       period.
     - The band_settle bench at ff (make band-settle), recorded in the
       README; ring_core-bank-drift and model_agreement stay pending.

6. Review before the ring core is drawn
=======================================

A review of the landed design before ring_core is drawn found two circuit
faults that the drawing would freeze, one measurement fault in the loop bench,
a CI run over its budget and a starved dummy load in two decks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - An open band switch conducts on every negative swing of its node. The
       node follows the ring's swing of about ±0.6 V, and below vss the off
       device's drain becomes its source (380 µA at -0.54 V for bit 4 at ff),
       so the open capacitor is partly switched in and its node is pumped.
     - high
     - Every open switch node is held near 0.67 V through 30 kohm (bits 0 to
       2) or 15 kohm (bits 3 and 4) from a bias line of its own bit, driven
       from the switch gate and divided to about 0.56 of vddl, so it falls to
       vss with its nodes when the bit closes (doc/failures,
       ring_core-bank-switch-conduction). The ISF run places its kicks from
       the run's own crossings, so it follows a period that moves.
     - The bank bench's rows bank_open_low, bank_open_low_cold and
       bank_closed_high at every corner and with slow devices at -40 °C
       (lowest open node 0.133, 0.121 and 0.159 V at tt, ss and ff and
       0.044 V at ss and -40 °C, closed nodes under 4 mV), and the planted
       open_band_switch caught there; `make band-settle` at ff (30.7 and
       8.6 ppm from 20 ns on); the ISF checks of the model bench at every
       corner.
   * - 37
     - The 3.2 GHz channel cannot lock with slow devices at -40 °C, because
       band 31 at code 27 reads 3.197 GHz and the tail sinks leave saturation.
     - high
     - Third attempt: tail sinks and diode twice as wide and the follower
       sinks half as long (doc/failures, ring_core-tail-sink-headroom). The
       codes moved the bands again (least overlap 18.3%), but the larger
       tail and gate-line capacitance slowed band 31 to 3.083 GHz, raised
       aux_buf to 1.65 V at ff and doubled Kvp, so the ring is kept.
     - range_high_cold and band_overlap_cold on the range bench, pending with
       both rings' figures (3.229 GHz and -162.6% on the kept ring with the
       bank's bias lines, clean-clone CI run of commit f70a1be).
   * - 38
     - The ten cycles on transistors started about 1400 ppm off lock at ff,
       so lock_correction and model_agreement measured the ring's start
       offset and not the 50 ps step.
     - high
     - The word is read on the transistor ring itself, in the ten cycles'
       own deck and time step with vp held at the pump's lock vp, and the
       first divider edge is placed at the BBPD's zero; the pre-step drift is
       printed. The ring run and the ten cycles run beside the settling runs.
     - lock_count, lock_correction and model_agreement on the loop bench at
       every corner, with the pre-step drift: 0.66, 1.22 and 1.26 ps a cycle,
       lock_correction 13, 2.7 and 17% and model_agreement 7, 5.8 and 6% at
       tt, ss and ff (loop bench, scratch runs loop2_tt, loop2_ss and
       loop2_ff). The loop takes its first edge after the ring's start-up
       (doc/failures, loop-ten-cycle-start-in-ring-startup).
   * - 39
     - CI took 17,919 CPU s and 80.2 minutes on 8 cores before the layout,
       spread and flow join it.
     - high
     - The ten cycles' chain runs beside the settling runs, the planted open
       band switch is caught on the short bank bench instead of the osc
       bench. The range bench at -40 °C already read only the bands its
       rows need (since commit 879d5af), so it was left as it was.
     - The whole run's CPU and wall time and each bench's CPU by corner in
       the README, Section 7: 15,964 CPU s and 67.1 minutes on 8 cores in the
       clean-clone CI run of commit f70a1be; with the drawn block and the flow,
       27,247 CPU s and 80.0 minutes in that of commit 8ab7821 (32,854 CPU s
       and 99.2 minutes for the same code in that of d9ed159), after the
       benches shared identical runs and every run off the loop bench's
       chain took a lower priority (doc/failures, ci-wall-time).
   * - 40
     - The characterisation and ISF decks put two aux_load dummies on one
       bias output, so each got about half its current (89 ppm at tt).
     - low
     - Each dummy has a bias output of its own, as in the osc bench.
     - tests/test_characterise.py (every bias output in the ring and ISF
       decks feeds one input).

7. Review of the drawn ring core
================================

Drawing ring_core and extracting it found that the drawn wiring slowed the
ring far more than the estimate had allowed, that the bank's range shrank
against the ring's fixed capacitance, that the bank's bias lines were too long
to settle between the oscillator bench's band windows, and that the extracted
netlist does not integrate cleanly with the trapezoidal rule.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The first drawing, each stage in one row of ten interleaved slots,
       ran at 2.36 GHz in band 31 at code 27 at tt: its ring nodes carried
       31.5 to 34.2 fF of wiring, the follower outputs 50 to 61 fF, and fp
       and fn shared 23.9 fF side by side.
     - high
     - Each stage is an L on one slot grid in the inner corner of its
       quadrant, the four stages are one cell turned about the ring's centre,
       and each link is one straight lane of about 16 µm (doc/failures,
       ring_core-drawn-wiring).
     - The core bench (range_high_drawn) on the extracted netlist at every
       corner, and the README's wiring table (Section 3, Drawn ring_core).
   * - 42
     - Redrawn, the extracted ring still ran at 3.36 GHz at tt and 2.92 GHz
       at ss in the top band, against 4.04 and 3.41 GHz for the schematic
       with its estimated wiring.
     - high
     - The tail current was scaled by 1.3 with the Gm devices, the loads to
       about 240 Ω for about 1 V of swing, and the follower sinks widened 1.5
       times.
     - range_high_drawn (core bench, extracted) and range_high (osc bench,
       schematic with the drawn wiring lumped) at every corner.
   * - 43
     - With that speed and the bank unchanged, band 0 at code 3 ran at
       2.92 GHz at ff, over the 2.7 GHz of range_low, because the drawn
       wiring raised the ring's fixed capacitance against its bank.
     - high
     - The bank's capacitors and switches were widened 1.4 times, and the
       DAC cells' current 1.2 times (0.83 µA, ring_tune's reference diode 1.2
       times narrower) so that the bands still overlap. At 1.4 times the
       EFM3's frequency bursts reached 50.3 ppm over 10 cycles and lock_time
       read 282.6 µs at tt.
     - range_low and band_overlap on the osc bench and lock_time on the
       model bench at every corner.
   * - 44
     - The bank's bias and gate lines ran on rings around all four stages,
       200 to 320 fF each, so a newly opened switch node took about 1 ns to
       reach its bias and the osc bench's band windows read bit 0's step as
       nearly nothing.
     - medium
     - Each stage has its own line drivers and dividers beside its bank (a
       bias line of 12 to 17 fF), and the bit inverters are four units for
       the gate lines, which still run around the stages.
     - The osc bench's band curves, and the bank bench's rows.
   * - 45
     - In the extracted netlist the trapezoidal integrator rings on the
       bank's switch nodes: band 31 at code 27 shows a two-period frequency
       spread of 3941 ppm rms at tt, which fails the osc bench's start-up
       check and the model bench's ISF.
     - medium
     - Open. The benches other than the drawn block's own simulate the
       schematic with the drawn wiring lumped per net, and the drawn block
       is judged on its extracted netlist with 20-period averages.
     - Pending row ring_core-extracted-benches.
   * - 46
     - Magic extracts every finger of a finger array as a transistor of its
       own, which cost 1.7 times the CPU of the schematic in a ring run.
     - low
     - Identical fingers are written as one instance with the kit's
       multiplier, which simulates exactly as Magic's netlist.
     - tests/test_merge_fingers.py, and the core bench's CPU.
   * - 47
     - The drawn ring at ff: band 0 at 2.74 GHz, the 2.8 GHz channel unclamped
       in band 2, trim difference -9.
     - high
     - Loads 1.13 times, compensated bank, trim at code 1, lumped view as
       extracted.
     - The drawn bench's rows.
