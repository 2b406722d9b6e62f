# arnica-spine

arnica-spine is a hybrid PLL in IHP SG13G2 that multiplies a 100 MHz reference
by N = 28 or 32 to an eight-phase 2.8 or 3.2 GHz clock, and carries it on a CML
spine to four lane taps of half-rate 5.6 or 6.4 Gb/s receivers. The
proportional path is analog: a tristate PFD drives a cascoded charge pump into
an rppd resistor, and that voltage (vp) moves a four-stage npn13G2 CML ring
through a transconductor in its tails. The integral path is digital: a
sense-amplifier bang-bang detector steps a 16-bit accumulator, whose word
reaches a 31-cell unary tail DAC through a nested bus-split 1-2-3 third-order
error-feedback modulator (EFM3) and an RC low-pass with its pole at 1.47 MHz
at tt (1.18 MHz at ss and 1.82 MHz at ff, osc bench).

## 1. Block diagram

The leaf blocks and their connections are shown below. Each leaf is one
hand-written SPICE subcircuit in circuits/, and circuits/pll_top.spice wires them
for the loop bench. pll_top holds the PFD's force inputs low, because the loop
bench's runs start after the trim; in the product they are driven by the
logic's force_up and force_dn, which the trim needs to open the loop. The ring
is two leaves: ring_core (stages, band bank and DAC cells, the part to be
drawn) and ring_tune (the DAC's mirror and RC filter, the tail diode and the
proportional Gm).

```
 ref ─[refbuf]─┬──────────────┐                      ┌── 31 unary lines
               │              │                      │
             [pfd]─up/dn─[lvl_up]─[cp]── vp ──┐      │
               │                              │      │
            [bbpd]── early ── logic: acc ── EFM3 ────┘
               │                              │      │
               │      ┌───────────────────────┴──────┴──┐
               │      │ ring_core: 4 HBT CML stages,    │── 4 phase pairs ─[spine_drv]─ 1 mm line, taps
               │      │ band bank, tail DAC, RC, Gm     │
               │      └───────────────┬─────────────────┘
               │               [aux_buf ×4] (one to the divider, three to aux_load dummies)
               └─ div ─[div78]─[cml2cmos]─[cml_div2]─[cml_div2]
                                     [bias] feeds every block
```

The frequency plan is listed below.

| quantity | 2.8 GHz channel | 3.2 GHz channel |
|---|---|---|
| N | 28 | 32 |
| CML divide-by-4 output | 700 MHz | 800 MHz |
| CMOS counter | ÷7 | ÷8 |
| lane rate | 5.6 Gb/s | 6.4 Gb/s |

## 2. Results

The table below holds every row of the specification with its state. Each
figure names the run that made it and whether it comes from the schematic, the
model or an extracted layout. A row marked pending is listed with its reason
in signoff/pending.

ring_core is drawn (Section 3, Drawn ring_core). The core and drawn benches
of signoff/ring_core.toml judge the drawn block's own rows on its extracted
netlist, and the osc, range, bank, vce, pump, model and loop benches simulate
the ring's schematic with the drawn wiring lumped per net, because the
extracted netlist does not integrate cleanly there (pending,
ring_core-extracted-benches). Every figure comes from the named bench at each
corner in the clean-clone CI run of commit 74aaabd, with the register's reset
Ki of 6, on the drawn ring with collector loads of 1.5 µm (about 305 Ω) and
small bank bits lengthened so that the drawn bank's steps stay binary. Every
figure but the loop bench's is the same, at the digits this table gives, as in
the clean-clone CI runs of commits 7e911e0 and d74f28d, which other sections
cite (Section 7).

| row | limit | figure | run | state |
|---|---|---|---|---|
| range_high_drawn (ring_core.limits) | 3.3 GHz at least | 3.88 GHz (tt), 3.37 GHz (ss), 4.56 GHz (ff) | core bench, extracted netlist of the drawn block (signoff/ring_core.toml) | met |
| range_low_drawn (ring_core.limits) | 2.7 GHz at most | 2.08 GHz (tt), 1.77 GHz (ss), 2.49 GHz (ff), band 0 at code 3 | drawn bench, extracted netlist of the drawn block | met |
| range_low_drawn_hot (ring_core.limits) | 2.7 GHz at most, ff at 125 °C | 2.62 GHz, band 0 at code 3 | drawn bench, extracted netlist of the drawn block | met |
| trim_difference_28, trim_difference_28_hot (ring_core.limits) | 1 at least, ff and ff at 125 °C | 95 (ff), 117 (ff at 125 °C) | drawn bench, extracted netlist of the drawn block | met |
| bandwidth_28_drawn, bandwidth_28_drawn_hot (ring_core.limits) | 3 to 5 MHz, ff and ff at 125 °C | 4.16 MHz (ff), 4.07 MHz (ff at 125 °C) | drawn bench, extracted netlist of the drawn block | met |
| range_low | 2.7 GHz at most | 2.07 GHz (tt), 1.77 GHz (ss), 2.48 GHz (ff) | osc bench, schematic, drawn wiring lumped per net | met |
| range_high | 3.3 GHz at least | 3.83 GHz (tt), 3.32 GHz (ss), 4.50 GHz (ff) | osc bench, schematic, drawn wiring lumped per net | met |
| band_overlap | 20% at least | 44.9% (tt), 59.9% (ss), 38.6% (ff) | osc bench, schematic, drawn wiring lumped per net | met |
| range_low_cold (the project's) | 2.7 GHz at most, -40 °C | 2.06 GHz (tt), 1.66 GHz (ss), 2.49 GHz (ff) | range bench, schematic, drawn wiring lumped per net | met |
| range_high_cold (the project's) | 3.3 GHz at least, -40 °C | 3.70 GHz (tt), 3.07 GHz (ss), 4.50 GHz (ff) | range bench, schematic, drawn wiring lumped per net | missed at ss after three recorded attempts, pending |
| band_overlap_cold (the project's) | 20% at least, -40 °C | 38.0% (tt), none (ss: band 7 does not rise with the tail code), 49.1% (ff) | range bench, schematic, drawn wiring lumped per net | met at tt and ff, not measured at ss, pending |
| bank_open_low (the project's) | -0.15 V at least | 0.118 V (tt), 0.098 V (ss), 0.145 V (ff) | bank bench, every bit open, schematic, drawn wiring lumped per net | met |
| bank_open_low_cold (the project's) | -0.15 V at least, -40 °C | 0.040 V (ss) | bank bench, slow devices at -40 °C, schematic, drawn wiring lumped per net | met |
| bank_closed_high (the project's) | 50 mV at most | 2.3 mV (tt), 2.7 mV (ss), 1.8 mV (ff) | bank bench, every bit closed, schematic, drawn wiring lumped per net | met |
| tail_pole | 1 to 2 MHz | 1.47 MHz (tt), 1.18 MHz (ss), 1.82 MHz (ff) | osc bench, code step 15 to 19, schematic, drawn wiring lumped per net | met |
| bandwidth | 3 to 5 MHz | 3.65 MHz (tt), 3.78 MHz (ss), 3.37 MHz (ff), worse channel | model bench, schematic, drawn wiring lumped per net | met |
| bandwidth_stretch | 3.4 to 4.6 MHz | as bandwidth | model bench, schematic, drawn wiring lumped per net | met at tt and ss, 3.37 MHz at ff below 3.4 (a stretch row, which gates nothing) |
| phase_margin | 55° at least | 80.1° (tt), 80.1° (ss), 77.0° (ff), worse channel | model bench, schematic, drawn wiring lumped per net | met |
| lock_time | 5 µs at most | 0.37 µs (tt), 0.37 µs (ss), 0.39 µs (ff) | model bench, cycle loop, schematic, drawn wiring lumped per net | met |
| lock_phase (the project's) | 5 µs at most | 0.90 µs (tt), 0.81 µs (ss), 0.93 µs (ff), worse channel | model bench, cycle loop from the band search's worst landing with the logic's predicted closure word, schematic, drawn wiring lumped per net | met |
| jitter | 8 ps at most | 3.05 ps (tt), 3.56 ps (ss), 2.84 ps (ff), estimate | model bench, schematic, drawn wiring lumped per net | met |
| jitter_stretch | 6 ps at most | as jitter | model bench, schematic, drawn wiring lumped per net | met |
| quantization_jitter | 2 ps at most | 0.51 ps (tt), 0.44 ps (ss), 0.61 ps (ff) | model bench, bit-true EFM3, schematic, drawn wiring lumped per net | met |
| reference_spur | -35 dBc at most | -44.6 dBc (tt), -43.3 dBc (ss), -46.0 dBc (ff) | pump bench, schematic, drawn wiring lumped per net | met |
| phase_spacing | 4° at 3σ | none | spread bench, not built | pending |
| lock_typical | 50 ppm at most, tt | 7.9 ppm, worse channel | loop bench, settling runs, schematic, drawn wiring lumped per net | met |
| lock | 50 ppm at most, every corner | 7.9 ppm (tt), 15.6 ppm (ss), 8.8 ppm (ff), worse channel | loop bench, settling runs at N = 28 and 32, schematic, drawn wiring lumped per net | met |
| lock_count | 0 | 0 at every corner | loop bench, ten cycles on transistors, schematic, drawn wiring lumped per net | met |
| lock_correction | 50% at most | 13.4% (tt), 3.9% (ss), 22.1% (ff) | loop bench, ten cycles on transistors, schematic, drawn wiring lumped per net | met |
| model_agreement | 20% at most | 8.1% (tt), 8.7% (ss), 10.9% (ff) | loop bench against the cycle model, schematic, drawn wiring lumped per net | met |
| power | 200 mW at most, tt | 194.6 mW, the analog blocks and the spine without the logic, whose power no bench measures | loop bench, ten cycles with four spine drivers on reduced lines, schematic, drawn wiring lumped per net | met by the analog blocks and the spine; the logic's share is not measured (pending, power-logic) |
| loop_phase_lock (the project's) | 25 ps at most | 1.45 ps (tt), 7.13 ps (ss), 3.78 ps (ff), worse channel | loop bench, settling runs, schematic, drawn wiring lumped per net | met |
| loop_decisions (the project's) | 1 at least | 0 at every corner, worse channel | loop bench, settling runs, schematic, drawn wiring lumped per net | missed after three recorded attempts, pending |
| pump_code_28, pump_code_32 (the project's) | 4 to 27 | 19 and 16 (tt), 19 and 16 (ss), 17 and 15 (ff) | pump bench, schematic, drawn wiring lumped per net | met |
| logic_failures, logic_cases, logic_reset | 0, 4 at least, 0 | 0, 18, 0 | logic bench (Icarus with the model's plant), CI run | met |
| ring_startup (the project's) | 50 ns at most | 8.37 ns (tt), 9.39 ns (ss), 7.32 ns (ff) | osc bench, schematic, drawn wiring lumped per net | met |
| hbt_vce (the project's) | 1.6 V at most | 2.09 V (tt), 1.90 V (ss), 2.19 V (ff), ring pairs and followers | vce bench, schematic, drawn wiring lumped per net | pending |
| hbt_vce_outside_ring (the project's) | 1.6 V at most | 1.47 V (tt), 1.43 V (ss), 1.50 V (ff) | vce bench, schematic, drawn wiring lumped per net | met |
| divider_cold_32, divider_cold_28 (the project's) | 32 and 28 within 0.1 | 32.00 and 28.00 at every corner, -40 °C | div bench | met |
| divider_cold_duty, _fmin, _fmax (the project's) | 45 to 55%, 2.2 GHz at most, 4.0 GHz at least | 48.1%, 46.9%, 49.1%; 2.2 to 4.0 GHz at every corner, -40 °C | div bench | met |
| setup_slack, hold_slack, route_violations | 0 ns at least, 0 ns at least, 0 | setup 1.047 ns (slow), hold 0.143 ns (fast), 0 | flow bench, routed (Section 5) | met |
| core_area (reported) | | 129,320 µm² (drawn block, LVS check of signoff/ring_core.toml, CI run) | ring_core layout | reported there; the models configuration holds no layout of the ring, so this stretch row reads as not measured there |

The model bench (benches/model.py) characterises every block at its corner
on transistors through benches/characterise.py, writes the figures file that
the model reads, and runs the model on it with nothing typed in. The ring runs
with its four aux buffers, the aux_load dummies and the four spine drivers,
each line stood in by its reduced input model (Section 3). The
characterisation reads a scan of five bands at tail code 15, then the band
nearest each channel with the frequency at codes 15 and 19, the Kvp step
response 0.5 to 12 ns after a 0.1 V step of vp both ways, the drift 10 K away,
the tail pole from a code step (the osc bench's own fit), Icp by code and Rp on
the real bias, the ripple pole, the PFD reset pulse and the PFD and BBPD zeros
with the trim code, the ISF from 20 charge kicks and 6 half kicks in one
transient, and `.noise` of the ring node, the tail current, v(vp, vref) at
full duty by source group, and the reference path. The model then trims each
channel on the counts that the logic would read, takes the bandwidth and
margin from the sampled loop (model/README.md, Section 3), and the jitter by
source. Jitter and phase noise are estimates from simulated sensitivities and
device noise. The runs that do not feed each other run side by side, each
ngspice run on one thread. The figures below come from the model bench at each
corner in the clean-clone CI run of commit 7e911e0 (schematic, drawn wiring
lumped per net, and model).

| figure | tt | ss | ff |
|---|---|---|---|
| band, N = 28 / 32 | 19 / 26 | 26 / 31 | 9 / 18 |
| Kvp, N = 28 / 32, 12 ns after the step | 0.521 / 0.642 GHz/V | 0.530 / 0.658 GHz/V | 0.547 / 0.713 GHz/V |
| share of that Kvp at 0.5, 1, 3, 5 ns | 0.22, 0.46, 0.84, 0.93 | 0.16, 0.39, 0.81, 0.92 | 0.27, 0.53, 0.88, 0.96 |
| step per cell, N = 28 / 32 | 4.88 / 6.13 MHz | 5.22 / 6.52 MHz | 4.63 / 5.96 MHz |
| tail pole (osc bench's row) | 1.468 MHz (1.47) | 1.180 MHz (1.18) | 1.825 MHz (1.82) |
| Rp, ripple pole | 4.94 kΩ, 36.0 MHz | 5.54 kΩ, 29.3 MHz | 4.41 kΩ, 44.1 MHz |
| trim code, N = 28 / 32 | 18 / 17 | 17 / 16 | 17 / 15 |
| Ki (the register's reset) / largest within 50/3 ppm | 6 / 6 | 6 / 6 | 6 / 6 |
| bandwidth, N = 28 / 32 | 3.65 / 3.74 MHz | 3.78 / 3.91 MHz | 3.37 / 3.42 MHz |
| phase margin, N = 28 / 32 | 80.1 / 80.2° | 80.2 / 80.1° | 77.0 / 77.3° |
| time to hold 50 ppm | 0.37 µs | 0.37 µs | 0.39 µs |
| phase lock from the worst landing, worse channel | 0.90 µs (N = 28) | 0.81 µs (N = 32) | 0.93 µs (N = 28) |
| phase lock from code 15 at the channel's band, worse channel | 14.85 µs | 37.96 µs | 11.23 µs |
| tail sensitivity (I/f)·df/dI, nd line and Gm lines, N = 28 / 32 | 0.64 / 0.69, 0.32 / 0.34 | 0.74 / 0.79, 0.36 / 0.39 | 0.53 / 0.60, 0.29 / 0.33 |
| jitter, worse channel (N = 32) | 3.05 ps | 3.56 ps | 2.84 ps |
| of which ring thermal, flicker | 0.72, 0.02 ps | 0.90, 0.04 ps | 0.57, 0.03 ps |
| of which tail, nd line and Gm lines | 2.08, 0.40 ps | 2.43, 0.49 ps | 1.91, 0.38 ps |
| of which vp: pump, Vcm, Rp, other | 1.41, 0.54, 0.23, 0.10 ps | 1.65, 0.73, 0.28, 0.21 ps | 1.29, 0.48, 0.22, 0.05 ps |
| of which BBPD, reference, EFM3 | 1.29, 0.09, 0.51 ps | 1.45, 0.14, 0.44 ps | 1.27, 0.07, 0.61 ps |
| quantization jitter, worst fraction and channel | 0.51 ps | 0.44 ps | 0.61 ps |
| ring ISF: Γrms, Γdc, qmax | 0.61, 0.02, 264 fC | 0.48, -0.03, 176 fC | 0.77, 0.06, 404 fC |
| ISF kicks: widest phase gap, half-kick linearity, residual | 0.051, 2.33%, 0.051 ps | 0.051, 9.72%, 0.054 ps | 0.051, 5.21%, 0.035 ps |
| free-running ring at 1 MHz, figure of merit | -85.3 dBc/Hz, -136.9 dBc/Hz | -83.9, -136.0 | -86.4, -137.5 |
| CPU time of the bench (clean-clone CI run of commit 8ab7821, benches sharing the machine; it made the characterisation runs that the loop bench read back) | 688 s | 1002 s | 910 s |

The ISF run places its 20 charge kicks and 6 half kicks from the ring's own
crossings in the same run, so that it follows a period that moves (doc/failures,
noise-isf-kick-gap-ff); its phase coverage and half-kick linearity are held by
the bench's own checks at every corner. The bandwidth at ff is 3.37 MHz at
N = 28, inside the row bandwidth but below the 3.4 MHz floor of
bandwidth_stretch, a stretch row that gates nothing.

The tail's current noise reaches the ring through two lines, and each is
weighted by the ring's own sensitivity to it, measured at the corner: the
pair current's step and the frequency's step for a four-cell code step on the
DAC's nd line, and for a 0.1 V vp step on the Gm's lines. The ring's devices
count once a stage. The tail's nd line is then the largest term (1.9 to
2.4 ps, and 1.95 to 2.48 ps for the whole tail against the plan's 2.5 ps line)
and the noise at vp the next (1.4 to 1.8 ps against 1.0 ps), so the total
keeps 4.4 to 5.2 ps of margin to the 8 ps row while the vp line is over
(signoff/pending, cp-vp-noise). Weighted with an
exponent of one, as in earlier releases, the tail read 3.0 to 3.4 ps and the
total 3.9 to 4.4 ps (CI run of commit 98812ca). The phase noise by source at tt
is shown in doc/figures/phase_noise_by_source.png, drawn by the model bench's
tt run in the clean-clone CI run of commit 7e911e0.

![phase noise by source](doc/figures/phase_noise_by_source.png)

The loop bench runs the split form of the specification at every corner. It
first characterises the blocks through the same module as the model bench,
without the noise runs, at the band nearest each channel. The settling runs
then close the loop at N = 28 and N = 32 for 1.2 µs each, with ring_core and
the dividers stood in by a model fitted to that characterisation
(benches/ring_div_fit.spice, which carries the measured Kvp step response as
a direct share and two lags), every other block on transistors, the integral
path in Icarus through d_cosim, the accumulator preset from the
characterisation and a 100 ps phase error. The row figures read the worse
channel. The ten-cycle run then starts every block on transistors at N = 32,
with the four spine drivers each loading its reduced line model. Its word
comes from the transistor ring itself: a 45 ns run of the same deck at the
same time step, with vp held at the pump's lock vp, reads the ring from 15 to
45 ns at the fitted word's whole code, and the word is moved by that
frequency's distance from 3.2 GHz over the cell step. The tail filter node
starts at the DAC's filtered current for the word's mean code. The loop takes
its first divider edge after 10 ns, when the ring has settled from its kick
and the first pump event has passed (the divider's edge before it meets a
lone reference pulse), and that edge is placed at the BBPD's zero
(doc/failures, loop-ten-cycle-start-in-ring-startup). The run steps the
reference 50 ps late after five edges and runs ten more cycles, and the cycle
model is run from the same figures for the comparison, started from the
transistors' error at the first edge that the logic takes. The pre-step
phases and their drift (a line through the four edges that the logic takes)
are printed. The two settling runs and the ten cycles' chain run side by
side. The figures below come from the loop bench at each corner in the
clean-clone CI run of commit 74aaabd, at the register's reset Ki of 6
(schematic, drawn wiring lumped per net, throughout).

| figure | tt | ss | ff |
|---|---|---|---|
| band, N = 28 / 32 | 19 / 26 | 26 / 31 | 9 / 18 |
| lock: mean frequency error, N = 28 / 32 | 7.9 / 6.5 ppm | 14.8 / 15.6 ppm | 8.8 / 5.7 ppm |
| mean phase error, N = 28 / 32 | 1.3 / 1.5 ps | 7.1 / 6.5 ps | 3.8 / 1.2 ps |
| rarer BBPD decision, last 20 cycles, N = 28 / 32 | 4 / 0 | 0 / 0 | 0 / 0 |
| ten cycles: ring at the fitted word against the fitted ring | 541 ppm slow | 220 ppm slow | 41 ppm fast |
| ten cycles: phases before the step | 0.5, -0.1, 1.0, 1.9, 1.5 ps | -3.5, -13.3, -12.3, -8.5, -6.2 ps | -0.5, 1.7, 5.0, 7.4, 7.3 ps |
| ten cycles: pre-step drift | 0.58 ps a cycle | 2.51 ps a cycle | 1.92 ps a cycle |
| ten cycles: miscounts | 0 | 0 | 0 |
| ten cycles: residual of the 50 ps step (lock_correction) | 13.4% | 3.9% | 22.1% |
| ten cycles: largest difference from the model (model_agreement) | 8.1% | 8.7% | 10.9% |
| power, both supplies, four spine drivers | 194.6 mW | 189.5 mW | 214.9 mW |
| CPU time of the bench (benches sharing the machine; its characterisation read back from the model bench's runs) | 3966 s | 3428 s | 4564 s |

Both channels lock at every corner within 16 ppm and 7.2 ps of the PFD zero,
so the rows lock, lock_typical and loop_phase_lock are met. At Ki = 6 the
settling runs pass the BBPD's zero after 33 to 36 cycles and swing past it for
55 to 60 cycles (tt), and in this run the rarer decision comes 4 times in the
last 20 cycles at tt with N = 28 and not at all in the other five settling
runs, so the worse channel holds none at every corner (the project's row
loop_decisions, pending). In the cycle model a 20-cycle window in steady state misses it 16 to
26% of the time at Ki = 6 and 0 to 3% at Ki = 2 and 3, whose pull-in is longer
than the 1.2 µs run. The row stays missed after three recorded attempts (the
preset at the pump's BBPD zero, a fitted divider through refbuf, and Ki = 6),
and a lower tracking gain after a faster acquisition, or a longer run, is the
lever left. The ten cycles count exactly 32 ring cycles in every divider period
and draw 194.6 mW at tt, so lock_count and power are met. At the fitted word
the transistor ring runs 541 ppm slow at tt, 220 ppm slow at ss and 41 ppm fast
at ff against the fitted ring, and the word read on the transistor ring takes
that out. With the band bank's open switch nodes held and the first edge after
the ring's start-up, the pre-step phase moves 0.6 to 2.5 ps a cycle, the
transistors leave 3.9 to 22.1% of the step after ten cycles (lock_correction,
50% at most) and follow the cycle model within 8.1 to 10.9% of the step
(model_agreement, 20% at most), so both rows are met at every corner. In the CI
runs of commits 98812ca and 879d5af, on a ring whose bank nodes floated and a
word taken from the fitted ring, they read 28.6, 44.4 and 61.3%
(lock_correction) and 23.2, 67.0 and 73.3% (model_agreement) at tt, ss and ff.
The whole transistor loop of earlier runs stays a make target
(`make loop-full`, 850 ns at tt, 4455 CPU s); its last result, on the one-tap
pll_top with band 22 and pump code 27, was 6.06 ppm with a static error of
-1067 ps.

The settling transient at tt and N = 32 is shown in
doc/figures/lock_transient.png (schematic), drawn by benches/plot_lock.py (the
plot command of `make loop` and `make figures`) from the settling wave of the
loop bench's tt run in the clean-clone CI run of commit 7e911e0. The
proportional path takes the 102 ps start to within 4 ps in about 80 ns; the
integral path then swings the error to about -10 ps at 410 ns and back to
within 2.7 ps over the last 20 cycles of the 1.2 µs run.

![lock transient](doc/figures/lock_transient.png)


## 3. Block benches

Each block was designed on its own bench, run with
`make bench BENCH=name CORNER=tt`. The ring, pump, cp, vce and div figures
below come from `signoff sim` of those benches at tt, ss and ff on the working
tree of commit b1e4ce3 (schematic, with wire loads estimated from a floorplan).
No block circuit has changed since then but ring_core, whose band bank now
holds its open switch nodes near 0.67 V from a bias line of each bit and which
has been drawn and re-tuned for its wiring (Drawn ring_core, below), and
ring_tune, whose reference diode and Gm were scaled with it. The ring_core,
ring_tune and vce rows below come from the osc and vce benches in the
clean-clone CI run of commit 7e911e0 (schematic, drawn wiring lumped per net),
but the vddr current, which comes from the run of commit b1e4ce3 on the ring
before it was drawn. The reduced spine line model was also added.
The other figures are from the runs named in earlier releases of this table and
did not change, because their blocks did not change.

The figures are listed below, with the budget of the plan for each.

| block | bench | figure | tt | ss | ff | budget |
|---|---|---|---|---|---|---|
| refbuf | pfdbbpd | edge, 20 to 80% | 32 ps | | | under 80 ps |
| pfd | pfdbbpd | reset pulse | 323 ps | 457 ps | 237 ps | 0.2 to 0.5 ns |
| pfd | pfdbbpd | dead zone | 0 ps | | | none |
| bbpd | pfdbbpd | PFD-to-BBPD zero offset, untrimmed (code 8) | 15.9 ps | 19.8 ps | 13.1 ps | |
| bbpd | pfdbbpd | offset after trim, code | 1.5 ps, 10 | -3.7 ps, 10 | -0.6 ps, 11 | 15 ps |
| cp | cp | Icp at code 0, 3, 15, 31 (µA) | 12.6, 50.4, 200.4, 397.8 | 12.7, 50.6, 201.0, 396.2 | 12.6, 50.4, 200.3, 397.5 | (code+1)·12.5 µA |
| cp | cp | largest Icp error against the step | 0.84% | 1.35% | 1.11% | |
| cp | cp | forced current against Icp, codes 3 and 15 | 0.07% | 0.09% | 0.13% | 1% |
| cp | cp | UP/DN mismatch at Vcm, over Vcm ± 0.4 V | 0.029%, 0.050% | 0.050%, 0.094% | 0.016%, 0.027% | 2%, 5% |
| cp | cp | Rp, ripple pole | 4.94 kΩ, 38.0 MHz | 5.54 kΩ, 31.0 MHz | 4.41 kΩ, 46.8 MHz | 5 kΩ, 30 to 50 MHz |
| cp | cp | noise of v(vp, vref) at 100 kHz, 1 MHz (nV/√Hz) | 83.8, 57.0 | 94.8, 68.5 | 75.1, 47.4 | about 1.0 ps of jitter |
| lvl_up | cp | UP/DN skew | 0.01 ps | 0 ps | 0 ps | under 10 ps |
| cp, lvl_up | cp | power at code 15 | 3.52 mW | 3.31 mW | 3.78 mW | |
| ring_core | osc | lowest and highest frequency, codes 3 to 27 (GHz) | 2.075, 3.827 | 1.767, 3.319 | 2.484, 4.498 | 2.7, 3.3 GHz |
| ring_core | osc | least band overlap | 44.9% | 59.9% | 38.6% | 37% |
| ring_tune | osc | tail pole | 1.47 MHz | 1.18 MHz | 1.82 MHz | 1 to 2 MHz |
| ring_core | osc | Kvp 1, 3, 5, 20 ns after a 0.1 V step up from vdd/2 (GHz/V) | 0.34, 0.49, 0.56, 0.60 | 0.32, 0.50, 0.56, 0.61 | 0.43, 0.58, 0.63, 0.66 | 90% at 3 ns |
| ring_core | osc | Δf per cell, largest band | 9.3 MHz | 10.7 MHz | 9.3 MHz | 12 MHz |
| ring_core | osc | drift at a fixed code, -40 to 125 °C | 429 ppm/K | 477 ppm/K | 428 ppm/K | 300 ppm/K |
| ring_core | osc | band nearest 3.2 GHz at code 15 | 26, 3.222 GHz | 30, 3.141 GHz | 18, 3.205 GHz | |
| ring_core | osc | start-up, to 0.1% of the settled frequency | 8.4 ns | 9.4 ns | 7.3 ns | 50 ns |
| ring_core | osc | vddr current at codes 3 and 27 (operating point, commit b1e4ce3, the ring before it was drawn) | 21.6, 22.8 mA | | | |
| every block | vce | largest HBT Vce, ring | 2.09 V | 1.90 V | 2.19 V | 1.6 V |
| every block | vce | largest HBT Vce outside the ring (block) | 1.47 V (aux_buf) | 1.43 V (spine_drv) | 1.50 V (aux_buf) | 1.6 V |
| cml_div2, cml2cmos, div78 | div | division ratio at 3.2 and 2.8 GHz, at -40 °C | 32, 28 | 32, 28 | 32, 28 | 32, 28 |
| cml_div2 | div | input range divided correctly, at -40 °C | 2.2 to 4.0 GHz | 2.2 to 4.0 GHz | 2.2 to 4.0 GHz | 2.2 to 4.0 GHz |
| cml2cmos | div | duty cycle, at -40 °C | 48.1% | 46.9% | 49.1% | 45 to 55% |
| divider chain | div | delay, power, at -40 °C | 737 ps, 13.5 mW | 944 ps, 12.4 mW | 588 ps, 14.7 mW | 20 mW |
| spine_drv | spine | far-tap swing, 20 to 80% edge | 404 mV, 40.7 ps | | | 250 mV, 60 ps |
| spine_drv | spine | power | 19.6 mW | | | 20 mW |
| bias | bias | start-up | 0.38 µs | 0.51 µs | 0.29 µs | 1 µs |
| bias | bias | filtered ring reference settled to 0.1% | 128 µs | 156 µs | 104 µs | |
| bias | bias | ring reference drift, -40 to 125 °C | 0.59% | 0.77% | 0.81% | ±3% |
| bias | bias | pump reference drift | 0.61% | 0.66% | 0.69% | |
| bias | tailnoise | ring reference noise at 100 kHz, 1 MHz (/√Hz) | 3.1·10⁻⁸, 2.0·10⁻⁸ | 3.3·10⁻⁸, 2.4·10⁻⁸ | 3.1·10⁻⁸, 1.7·10⁻⁸ | 4·10⁻⁸ |

The ring is split into two leaves. ring_core holds the four stages with their
loads, clamps, followers and sinks, the band bank and the 31 DAC cells, which
are the part to be drawn as layout. ring_tune holds the DAC's reference and
fixed share, the summing mirror with its RC filter, the tail diode and the
proportional Gm with its reference. The tail pole is 1/(2π·C·(RF + 1/gm)) of
the summing diode, and the osc bench reads it from a step of the DAC code as
the decay of the filter resistor's current. The filter resistor is six times
the diode's 1/gm, so the pole's spread over the corners comes mostly from the
rppd and cmim corners themselves (a factor of 0.65 from ff to ss). The step
per cell is now about 6 MHz at the bands nearest 3.2 GHz (6.1 MHz at tt,
6.5 MHz at ss, 6.0 MHz at ff in the model bench of the clean-clone CI run of
commit 7e911e0), against 8.3 to 8.8 MHz before. The ring's Kvp reaches 82 to
88% of its settled value 3 ns after a vp step (osc bench), against the 90%
aimed at, with no wrong-way start (failure note
ring_core-kvp-slow-settling, pending). The largest HBT Vce of the ring misses
the kit's 1.6 V at every corner, because an off pair sees two Vbe, and every
other HBT is within it at the three corners (pending, hbt_vce). With typical
devices at -40 °C, which no corner pairs, an aux_buf HBT reaches 1.611 V
(vce bench with temp -40 at tt, ss and ff on the working tree of commit
f70a1be: 1.611, 1.550 and 1.596 V outside the ring; pending,
aux_buf-vce-cold).

The bias cores' HBTs now sit under cascodes (0.84 V at most at every corner
and temperature), and the aux_load dummies' clock-pair collectors sit on an
HBT diode as in cml_div2. The cp bench feeds the pump from ideal 25 µA, 50 µA
and 100 µA references to isolate the pump, and reads the noise of v(vp, vref)
with ring_tune on vp. The pump bench below uses the real bias. The divider
chain's bench runs at -40 °C at every corner's process and supply, because
its counter's TSPC stage had no defined output at cold until a keeper was
added (failure note div78-floating-lsb-cold).

The pump bench locks refbuf, the PFD, lvl_up and the pump at the code the trim
would choose, with the BBPD trim code nearest the PFD's zero and the skew that
remains, and reads the oscillator gain from one short ring run at the bands of
both channels, through the same characterisation functions as the model bench
(Section 4). Its figures for the 3.2 GHz channel are listed below, from the
pump bench at each corner in the clean-clone CI run of commit 7e911e0
(schematic, drawn wiring lumped per net).

| figure | tt | ss | ff |
|---|---|---|---|
| pump code for N = 28 / 32 | 19 / 16 | 19 / 16 | 17 / 15 |
| BBPD trim code, offset left | 10, 1.3 ps | 10, -2.4 ps | 11, 0.1 ps |
| reference spur | -44.6 dBc | -43.3 dBc | -46.0 dBc |
| CPU time (clean-clone CI run of commit 8ab7821, benches sharing the machine; one run read back from the model bench's) | 265 s | 273 s | 397 s |

The pump bench reads Kvp 12 ns after one 0.1 V step of vp at each band and
the model bench from the 12 ns step response of both directions. At tt and
N = 32 the pump bench reads 0.656 GHz/V and sets code 16, against the
model bench's 0.642 GHz/V and code 17.

The spine lines are stood in by a reduced model of their input in every ring
run except the spine bench's. circuits/spine_line_reduced.spice, generated by
benches/fit_line.py from an .ac of the full line, is a two-section RC ladder a
wire whose input admittance lies within 1.4·10⁻⁵ of the full line's in
magnitude and 8.3·10⁻⁵ degrees in phase from 10 MHz to 20 GHz. One spine_drv
driving either gives the same near-end swing, edge and delay within 0.002 mV
and 0.001 ps at tt, ss and ff. It saves little CPU (about 5.5 against 6 CPU s
a simulated ns in the loop's ten cycles), because the drivers' transistors,
not the lines' RC segments, take the time (doc/failures, line-reduced-cpu).
`python3 benches/fit_line.py --check` fails when the committed model differs
from a fresh fit.

The crossings were run once, outside CI, with each block's own bench
(`signoff sim` on the schematic of the previous commit, whose circuits this
commit does not change). `--at` reaches temperature and supply, so slow and
cold is the ss corner at -40 °C. The kit's resistor, capacitor and HBT corners
are reached only through a corner of the configuration, so a scratch
configuration added fast devices hot at low supply (MOS ff, HBT, R and C bcs,
2.375 and 1.14 V, 125 °C), fast devices with slow passives (ff, R and C wcs,
-40 °C) and slow devices with fast passives (ss, R and C bcs, 125 °C). The
results are listed below (doc/failures, crossing-*).

| bench | ss, -40 °C | fast, hot, low supply | fast devices, slow passives | slow devices, fast passives |
|---|---|---|---|---|
| osc | bench stops on its own window check; with wider windows range_high 3.197 GHz and overlap -130%, missed | stops, time step too small at the band steps | overlap 19.2% (bands 30 and 31), missed; the rest met | no operating point (HBT self-heating) |
| cp | every budget met | met | met | met |
| div | rows met | rows met (at 125 °C) | rows met | rows met (at 125 °C) |
| pfdbbpd | reset 447 ps, offset 2.9 ps, met | met | met | met |
| bias | start-up 0.43 µs, drift 0.77%, met | met | met | met |
| spine | far-tap swing 325 mV, edge 44.0 ps, met | met, 26.7 mW a driver | met | met, 27.2 mW a driver |
| vce | ring 2.27 V (pending everywhere), others 1.53 V | stops at 0.23 ns | no operating point | stops at 0.28 ns |

The osc and vce benches were run again at the three kit crossings on a ring
with resistors from the band bank's switch nodes to vss, a fix tried before
the bias lines below and not adopted, in scratch runs on the schematic; they
have not been run at the crossings on the bank with bias lines. They stopped as before at 125 °C (time step too small at a 5 ps cap,
the VBIC HBTs' step control, at 0.43 ns in osc and 0.36 and 0.42 ns in vce;
with a 3 ps cap the vce bench runs through, 1.92 and 1.93 V in the ring and
1.45 and 1.54 V outside it), found no operating point in the same two cold
solves (HBT self-heating), and read band_overlap 19.1% with fast devices and
slow passives (482 CPU s). The osc bench with a 3 ps cap at fast, hot and low
supply stops at 27.04 ns on the breakpoint at the end of a band bit's edge, so
the stops at 125 °C lie in the benches' time stepping (doc/failures,
crossing-osc-fast-hot). The cause of the two failed operating points is not
found in full (crossing-osc-fast-passives, crossing-vce-passives).

At slow and cold the ring's tail node falls to 0.32 V on average, so its sinks
leave saturation and the tail codes move the frequency by less than 1%. This
needs more tail headroom in ring_core, and the case stays open with the others
in signoff/pending (crossings).

The range at -40 °C is held by three rows of the project's configuration on
the range bench (benches/ring_range.py), which runs at every corner's process
and supply at -40 °C. It reads band 0 at code 3 and band 31 at code 27 from
the kick, and the band pairs 7 and 8, 15 and 16, and 23 and 24 around the
carries of the three highest band bits, in two ring runs side by side. The
figures below come from the range bench in the clean-clone CI run of commit
7e911e0 (schematic, drawn wiring lumped per net). With slow devices at -40 °C
band 7 falls from 1.811 GHz at code 3 to 1.791 GHz at code 27, so the overlap
has no value there and band_overlap_cold reads as not measured.

| corner, at -40 °C | band 0, code 3 | band 31, code 27 | least overlap | state | CPU time |
|---|---|---|---|---|---|
| tt | 2.055 GHz | 3.705 GHz | 38.0% | met | 568 s |
| ss | 1.660 GHz | 3.068 GHz | none | range_high_cold missed, band_overlap_cold not measured | 509 s |
| ff | 2.486 GHz | 4.500 GHz | 49.1% | met | 616 s |

Three rings were tried for the slow and cold case, and none is adopted. The ring without followers met the range everywhere with
every ring HBT under 1.01 V, but its 0.15 to 0.23 V swing missed the jitter
row at ss and its tuning moved lock_time out at tt and ff (doc/failures,
ring_core-vce-second-attempt). Followers driven from a tap on their load met
the range but took aux_buf and spine_drv past 1.6 V (ring_core-headroom-taps).
Tail sinks and their diode twice as wide with follower sinks half as long, the
third recorded attempt, let the codes move the top bands again (least overlap
18.3% at ss and -40 °C) but their larger capacitance slowed band 31 there to
3.083 GHz, took aux_buf to 1.65 V at ff and doubled Kvp
(ring_core-tail-sink-headroom), so the present ring is kept and both cold rows
stay pending with their figures.

Each open band switch node is held near 0.67 V through 30 kΩ (bits 0 to 2) or
15 kΩ (bits 3 and 4) from a bias line of its own bit, which is driven from the
switch gate and falls to vss when the bit closes, so the ring's swing of about
±0.6 V coupled through the open capacitor keeps the node above vss and the
switch off (doc/failures, ring_core-bank-switch-conduction). The bank bench
(benches/bank_nodes.py) holds it on two short ring runs side by side: band 31
at code 27 with every bit open, and band 0 at code 3 with every bit closed,
each read from 5 to 10 ns. Its rows are bank_open_low (at least -0.15 V) at
every corner and with slow devices at -40 °C, and bank_closed_high (at most
50 mV). The figures below come from the bank bench in the clean-clone CI run
of commit 7e911e0 (schematic, drawn wiring lumped per net). No row reads the
tt process at -40 °C, and that run does not simulate it.

| corner | lowest open node | same process at -40 °C | highest closed node | CPU time, two runs |
|---|---|---|---|---|
| tt | 0.118 V | not simulated | 2.3 mV | 75 s |
| ss | 0.098 V | 0.040 V | 2.7 mV | 70 s (87 s at -40 °C) |
| ff (-40 °C) | 0.145 V | as ff | 1.8 mV | 106 s |

`make band-settle` runs the ring at ff from band 15 to 16 and back at code 15,
and reads its frequency every 5 ns from 5 to 150 ns after each change against
the read at 150 ns. With the held nodes the largest deviation from 20 ns on is
30.7 ppm after the change from 15 to 16 and 8.6 ppm after the change back,
within the 50 ppm aimed at, and the reads at 5 ns are -254.6 and -25.2 ppm
(1517 CPU s, schematic, working tree of commit f5fcecf, run to 350 ns before the run was lengthened to 360 ns
for slow devices at -40 °C, where the last read lacked an edge; there it reads
2.8 and 3.1 ppm from 20 ns on, 1401 CPU s). The 5 ns read is the HBTs'
self-heating after the frequency step and bit 4's line charging its eight
nodes, about 1 pF, in about 4 ns. The bench also prints the lowest voltage of
every open node from 5 ns after the change that opened it: +0.042 V at ff and
-0.113 V with slow devices at -40 °C, the latter 5.2 ns after bit 4 opens,
while its line still charges. In the first 5 ns after a change a newly opened
node starts at vss and swings below it, so its switch conducts briefly.

### Drawn ring_core

ring_core is drawn by layout/ring_core.py (`make layout`, KLayout from the
kit's SG13_dev device cells and two kit inverters, every wire drawn by the
script) into build/gds/ring_core.gds, shown in doc/figures/ring_core_layout.png
(`make figures`, drawn by layout/plot_layout.py). The four stages are one cell
turned by 90° about the ring's centre. In each, the eight followers stand in
two columns along the edge that faces the next stage and the eight pair
devices in two rows along the edge that faces the previous one, on one
7.11 µm slot grid, with the clamps and loads in the corner. A follower's lane
leaves its block at the height at which the next block's lane enters under the
same slot, so every link is one straight Metal4 lane of about 16 µm, for fp
and fn alike. The last link is crossed by landing each lane on the other row
of pair bases, which makes its fp lane 23 µm long and its fn lane 9 µm. The
tail and Gm devices stand beside the pairs, the follower sinks turned beside
the followers, and the two bank columns beside the tail, each tied to its node
by TopMetal1. Each stage carries its own five line drivers and dividers beside
its bank, so a bias line is about 80 µm of wire. The gate, tail and bit lines
reach the four blocks on rings of Metal4 around them, and the DAC row with a
dummy at each end and the five bit inverters stand below. Substrate ties stand
beside and between the NMOS arrays, placed so that every part of their N+
lies within the 20 µm of the kit's rule LU.b of a tie; the kit's KLayout deck
checks only that each N+ region touches some tie's 20 µm zone
(doc/failures, ring_core-latchup-ties).

The first drawing, with each stage in one row of ten slots, ran at 2.36 GHz in
the top band at tt (doc/failures, ring_core-drawn-wiring). After the redraw
the core was re-tuned for the wiring that a drawn ring carries: the tail
current was scaled by 1.3 (2.6 times the diode, the Gm devices with it), the
loads to about 240 Ω for about 1 V of swing, still above the clamp, and the
follower sinks widened 1.5 times (1.2 mA at code 15). The wiring also raises
the ring's fixed capacitance against its bank, so the bank's capacitors and
switches were widened 1.4 times (1.68 µm caps), so that band 0 stays under
2.7 GHz at ff, and the DAC cells' current 1.2 times (0.83 µA, ring_tune's
reference diode 1.2 times narrower), so that the bands still overlap while the
EFM3's frequency bursts stay inside lock_time's 50 ppm. The bit inverters
became four units, because the gate lines run around all four stages.

On its extracted netlist that ring ran band 0 at code 3 at 2.74 GHz with fast
devices at -40 °C and left the 2.8 GHz channel in band 2, where the clamp
hardly engaged and the frequency had its minimum at vref, so the trim failed
(doc/failures, ring_core-drawn-low-bands). The loads are now 1.5 µm long
(about 305 Ω), so the swing target stays above the clamp's Vbe at -40 °C and
the tail current moves the frequency on both sides of vref. The bank's four
small bits are longer by the share of their step that their switch node's
wiring takes (bit 0 by 15%, bit 1 by 9%, bit 2 by 6% and bit 3 by 4%), so the
drawn bank's steps stay binary and the carries no longer narrow the overlap.

`signoff run signoff/ring_core.toml` judges the drawn block (kind analog): the
kit's KLayout DRC deck, LVS of Magic's extraction against the schematic,
capacitance extraction, the core bench (benches/core.sp: the extracted ring
alone with its buffers, band 31 at code 27, 20 periods read from 31 to 37 ns
after 20 from 25 ns) against range_high_drawn, and the planted fault cut_via
(tests/faults/cut_via.patch leaves out one via of the layout script). Magic
extracts every finger of a finger array as its own transistor, so `make
extract` writes identical fingers as one instance with the kit's multiplier
(layout/merge_fingers.py); that netlist simulates exactly as Magic's (the same
crossing times to the last digit in a 34 ns core run at tt) in 70 CPU s
against 118 s. The wiring of the extracted netlist is listed below (Magic's
extraction of the working tree that CI runs, total capacitance of each net to
every other net).

| net | wiring, each of the four | largest parts |
|---|---|---|
| p0 to p3 | 28.3 fF | 14.1 fF to vss, 3.2 fF to n, 3.1 fF to the bit-4 switch node |
| n0 to n3 | 34.9 fF | 16.2 fF to vss, 3.2 fF to p, 3.1 fF to the bit-4 switch node |
| fp0 to fp3 | 24.2 to 24.7 fF | 11.9 to 12.1 fF to vss, 7.6 fF to nd |
| fn0 to fn3 | 24.9 to 25.3 fF | 11.7 to 11.8 fF to vss, 7.5 fF to nd |
| tail0 to tail3 | 78.4 fF | 36.2 fF to vss, 26.7 fF to nd |
| a stage's bias line of one bit | 11.7 to 19.3 fF | about 5 to 7 fF to the next line |
| a bit's gate line, all stages | 200 to 241 fF | 83 to 88 fF to each next gate line |
| nd | 1017 fF | 766 fF to vss |

The n node carries 6.6 fF more than the p node, most of it in the longer
TopMetal1 run to its bank column, which the two columns' places leave; the
spread bench will show what that costs in phase spacing. The whole block holds
3383 fF of wiring in 129,320 µm² (CELL.area_um2 of the LVS check), of which
the rings of shared lines around the four stages take about 33 µm on each
side and the DAC row with the bit inverters about 25 µm below them.

The other benches (osc, range, bank, vce, pump, model, loop) simulate the
schematic with this wiring lumped per net (`make extract`,
layout/lump_wiring.py), not the extracted netlist, for the reasons that the
pending row ring_core-extracted-benches gives. A capacitor between two nets is
lumped to vss twice between the two sides of a stage (p and n, fp and fn, p
and fn, n and fp), not at all between a node and its own follower output, and
once between any other two nets, except that a capacitor between a ring node
and a band switch node stays between the two nets, because the switch node
sits at ground while its bit is closed and follows its ring node while it is
open. The lumped view writes the schematic's kit transistors as the extraction
does, one instance a finger with the kit's multiplier, the kit's junction
estimate shared out among the fingers and pre_layout=0, because the kit's
pre-layout estimate of the wiring would otherwise be counted beside the drawn
wiring, and because a many-finger instance carries about three times the
extraction's gate resistance. In short runs at tt, ss and ff the lumped view
then reads band 0 at code 3 within 0.1% of the extracted netlist and band 31
at code 27 about 1% below it with slow devices; written with the schematic's
own transistors it had read band 0 at ff 8% slow (doc/failures,
ring_core-drawn-low-bands).

The drawn bench of signoff/ring_core.toml (benches/drawn.py) runs the extracted
netlist of the drawn block, loaded as in the IP, with gear at 2 ps. At every
corner it reads band 0 at code 3 with vp at Vcm from a 24 ns run, and with fast
devices, at -40 °C (ff) and at 125 °C, it also runs the logic's band search at
N = 28 from a scan of bands 16, 4 and 10 and the counts of the predicted pair,
forces the pump up and down at the trim's code 1 on the real bias into Rp at
the kept band, and works out the count difference, the logic's trim code and
the proportional path's bandwidth at that code from Icp, Rp, the ripple pole
and the Kvp slope at Vcm ± 50 mV. The figures of the drawn bench and the core
bench's range_high_drawn are listed below, from the clean-clone CI run of
commit 7e911e0 (extracted netlist of the drawn block). At ff the Kvp chord over
the forced swing is 0.95 of the slope at Vcm, and 1.00 at 125 °C, where the
search read bands 1 to 4 because bands 3 and 4 alone did not straddle the
target.

| figure | tt | ss | ff | ff at 125 °C |
|---|---|---|---|---|
| band 0 at code 3 (range_low_drawn, _hot) | 2.077 GHz | 1.769 GHz | 2.487 GHz | 2.621 GHz |
| band 31 at code 27, core bench (range_high_drawn) | 3.878 GHz | 3.366 GHz | 4.559 GHz | |
| band kept at N = 28 | | | 9 | 3 |
| vp forced up and down | | | 1.435, 1.190 V | 1.438, 1.187 V |
| count difference (trim_difference_28, _hot) | | | 95 | 117 |
| trim code | | | 17 | 14 |
| Kvp chord over the forced swing, slope at Vcm | | | 0.546, 0.572 GHz/V | 0.654, 0.652 GHz/V |
| proportional bandwidth (bandwidth_28_drawn, _hot) | | | 4.16 MHz | 4.07 MHz |
| CPU time of the drawn bench | 203 s | 205 s | 1721 s | 1763 s |

## 4. Loop design

The loop is designed from the oscillator gain measured at each corner, not
from a hand value. The proportional loop gain is Icp·Rp·Kvp/(N·s). The loop
is sampled: the pump's charge lands at the reference edge and reaches vp
through the ripple pole within about one period, and the ring turns vp into
frequency through its measured Kvp step response. The model's sampled loop
places the closed loop's -3 dB point about 1.1 times above Icp·Rp·Kvp/(2π·N),
so the trim aims at Icp·Rp·Kvp = 2π·3.48 MHz·N, which puts it at 4.0 MHz on
the tt figures (model/README.md, Section 3). The pump and model benches read
Kvp at the band each channel uses (the band nearest 2.8 or 3.2 GHz at tail
code 15), force the pump at the trim's code 1 on the real bias to read Icp,
work out the divided-cycle counts that the trim would read over 2000 reference
cycles, and apply the logic's own integer division to them. The codes are the
project's rows pump_code_28 and pump_code_32, 4 to 27 (Section 3).

The trim module (rtl/trim.sv) measures Icp·Rp·Kvp in the loop itself by
forcing the pump on at code 1 in each direction and counting the shift over
2000 reference cycles, so on silicon the code follows the ring's real gain.
The forced current moves vp by about 0.12 V. With fast devices at -40 °C the
ring's frequency bends over a wider swing, so that at code 3 (0.25 V) the
trim read a chord of 0.72 of the slope at vref and set the loop 1.4 times too
fast; at code 1 the chord is 0.95 of the slope (drawn bench, Section 3). The
pump and model benches take Kvp from a 0.1 V step about vref and the counts
from it, so their codes can lie a code or two below the code that the logic
counts at the forced levels.

The integral path runs at the tracking gain from closure on. The 11 low bits
of the accumulator drive the EFM3 with the word split 1-2-8 (most,
intermediate and least significant parts), chosen in the model by error
masking over a bit-true sweep of the accumulator's fraction (model/README.md).
The linear noise shapes alone keep 1-1-9 masked, but with a near-constant
fraction its first-order stage makes an idle tone near 1.4 MHz that rises
above the third-order error, so 1-2-8, the next split by hardware, is used.
On the measured step of about 6 MHz a cell the largest gain whose limit cycle
stays within 50/3 ppm is 6 at every corner (model bench, ki_limit_lsb,
clean-clone CI run of commit 7e911e0), so the register resets Ki to 6, and the
model and loop benches run at that reset value. At Ki = 6 a stopped divider first read as a tail code
out of its window, so a re-centring is now taken only at the end of a window
whose count arrived, and the count's handshake times out 64 cycles after the
window (doc/failures, logic-stopped-divider-recentre).

## 5. Logic and model

The control logic (rtl/, described in rtl/README.md) waits for the bias,
searches the band, predicts the tail code the loop will close at, trims the
proportional gain at that code, closes the loop, calibrates the BBPD delay in
lock and flags lock and loss of lock. The prediction takes one more count with
the tail 8 cells towards the channel and interpolates the closure code from
it, so the integral path starts within a fraction of a cell and the loop
phase-locks within about a microsecond of closure even where the band search
lands half a band step off. Closed at the preset code 15, the same landing took
5 to 20 µs. A band move after closure loads the code that the move predicts
(the old code less the band step measured in counts), the code window spans 5
to 25 so that the widest band step the overlap row allows lands inside it, and
a fourth move without a lock in between ends in a failure status.

The lock flag rises 152 to 214 µs after closure in the logic bench (15,245 to
21,391 reference cycles), while phase lock comes within 1 µs there. The flag
waits for three count windows within tolerance (60 µs) and for the BBPD
calibration, which steps the delay code in lock.

The self-checking bench runs the logic in Icarus under cocotb, closed around
the model's plant once a reference cycle, and compares the DAC lines and the
accumulator with the model bit for bit on every cycle, and every predicted
closure word and band step with the model's arithmetic. Its plants take the
model bench's characterisation of each corner (CI run of 879d5af). The cases
and their results from the logic bench in the CI run of 89106b3 (135 CPU s)
are listed below; in the CI run of f70a1be the same 18 cases ran with no
failure in 72 CPU s.

| case | result |
|---|---|
| reset, at power-up and mid-run | no unknown output |
| lock at tt, ss and ff, N = 28 and 32 | lock at every corner and channel, predicted closure code within 0.21 cell of the needed one, phase lock 20 to 100 cycles after closure |
| landing just under half a band step off (tt slow, ff fast) | code within 0.11 cell, phase lock 71 and 25 cycles after closure, no band move |
| two bands 19 cells apart, channel in the gap | one move, predicted code 7.14 against 7.2 needed, lock |
| two bands 24 cells apart, channel in the gap | three moves, then status 11 with loss of lock |
| band landing near an edge | one re-centring, then lock at band 22 |
| ring drifting in lock | one re-centring, lock held without loss of lock |
| BBPD zero 30 ps early | calibration steps from code 8 to 7 |
| ring too slow in every band | status 4 with loss of lock |
| tail DAC without effect | status 10 with loss of lock |
| no divider clock | status 2 with loss of lock |
| divider stopping after lock | loss of lock, a new search, lock after a restart |
| garbled register writes | five writes refused, status bit set, lock held |

The phase-domain model (model/, described in
model/README.md) holds the linear loop with the trim on quantised counts, the
cycle loop with the BBPD, accumulator and EFM3 bit-true, noise by source and
the quantization sweep. It takes every block parameter from the
characterisation file that the model bench measures at each corner (Section
2). Its jitter and phase noise are estimates from simulated sensitivities and
device noise.

### Flow

The logic is taken through the kit's stock OpenROAD flow (ORFS in
$FLOW_HOME, platform ihp-sg13g2) by flow/run.sh, with the settings in
flow/config.mk and the constraints in flow/constraint.sdc. Synthesis reads
every file of rtl/ except loop_cosim.sv, which is the d_cosim shell for
ngspice, through the slang reader built into Yosys, because the stock reader
stops on band_search.sv. The reference and the divided clock are both
constrained at 100 MHz, which the divided clock reaches in lock, and are
declared asynchronous. They meet only in window_count, where the count is
passed by a request and acknowledge through two-flop synchronisers. Every
other port is given 2 ns against the reference clock, and every path is
derated by 5% (0.95 early, 1.05 late).

The settings that differ from the platform's are listed below.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the stock reader stops on band_search.sv |
| CORNERS | slow fast | the flow repairs both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES, TYP_LIB_FILES | the kit's slow_1p08V_125C, fast_1p32V_m40C and typ_1p20V_25C | the platform's copies are an older revision |
| CORE_UTILIZATION, PLACE_DENSITY | 25%, 0.40 | detailed routing stays short (runs below) |
| MAKE_TRACKS | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, it cut routing to a third of its time on this kit (signoff's closing notes, ihp-sg13g2) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the Liberty's fanout limit of 8 binds the clock tree |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns, 0.15 ns | repair works on estimated parasitics |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | 2 | |

ORFS reruns no stage when only a setting changes, so run.sh names the
variant (FLOW_VARIANT) by a hash of the settings, constraints, track files
and RTL, and clears that variant's folders before it starts. WORK_HOME is
the folder that run.sh is given (build/flow by default). The flow runs to
6_final and writes the GDS. Neither KLayout DRC nor the flow's `make lvs`,
which fails as installed, was run.

The flow bench (benches/flow.py, `make flow`) runs run.sh in its own folder
and then reads the final layout (6_final.odb with the flow's final SPEF) in
OpenSTA with the slow and fast Liberty as two corners (benches/flow_sta.tcl),
because the flow's own report gives only the worse corner. The worst slack of
every path group, recovery and removal included, is taken at each corner. The
violations are the router's own count in 5_2_route.json, and the CPU time is
GNU time's user and system time of the whole flow. The bench fails when a
stage fails or a report, a section or a figure is missing or not parsed.

The figures of the final run are listed below (flow bench, `signoff sim
signoff/arnica.toml flow --corner tt --out build/flow_sim3`, on this
release's working tree).

| figure | slow, 1.08 V, 125 °C | fast, 1.32 V, -40 °C |
|---|---|---|
| setup slack | 0.992 ns | 4.983 ns |
| hold slack | 0.348 ns | 0.144 ns |

The routed logic has 8,941 cells (fill left out) with 130,913 µm² of cell
area in a 734 µm square die, and detailed routing left no violation. The flow
used 1,039 CPU s and 9.7 minutes of wall time on 2 cores. The worst setup path
at slow runs in the closure-word division, from base_count to dividend[23] in
code_predict, and arrives at 9.62 ns. The path from the dither-mode register
through the EFM3 and the thermometer decode to the DAC lines has 1.25 ns of
slack. The worst hold slack at fast is on the EFM3's LFSR.

Each attempt's settings and cost are listed below. Every run made the same
synthesis (122,181 µm²), and the router's count after its first pass is given
as a measure of its work.

| run | utilisation, density | CPU | wall | first-pass violations | setup (slow) | hold (fast) | cells |
|---|---|---|---|---|---|---|---|
| flow_a1, run.sh alone | 25%, 0.40 | 1,047 s | 10.0 min | 2,349 | 0.992 ns | 0.144 ns | 8,941 |
| flow_sim2, flow bench | 25%, 0.30 | 1,102 s | 10.6 min | 2,589 | 1.116 ns | 0.149 ns | 9,062 |
| flow_sim3, flow bench | 25%, 0.40 | 1,039 s | 9.7 min | 2,349 | 0.992 ns | 0.144 ns | 8,941 |

Run flow_a1 and the final run gave the same routed database. In the
clean-clone CI run of commit 7e911e0, on the logic with the trim forced at
code 1, the flow bench routed 9,230 cells (133,409 µm²) with no violation and
read a setup slack of 1.047 ns at slow (4.990 ns at fast) and a hold slack of
0.143 ns at fast (0.342 ns at slow), in 1515 CPU s and 23.3 minutes of wall
time. The flow's CPU is over the plan's 10 CPU minutes for it (pending,
bench-flow-cpu).

## 6. Sign-off

The project needs the `signoff` command (installed with the machine image) to
judge its rows. `signoff run signoff/arnica.toml` runs every bench that a row
reads at the tt, ss and ff corners and compares each figure with the locked
limits in signoff/arnica.limits.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list, signoff/pending, which CI prints on every run.

Each planted fault is a patch in tests/faults/ that signoff applies to a copy
of the project, and whose first lines say that it is a deliberate test bug.
The faults and what catches them are listed below.

| fault | patch | caught by |
|---|---|---|
| efm_sign | flips one feedback sign of the EFM3 | logic_failures (logic bench): 448537 failures, clean-clone CI run of commit 7e911e0 |
| open_band_switch | cuts the gate line of band bit 3, so none of its eight switches closes and its bias line holds their nodes near mid-rail | bank_closed_high (bank bench): 0.552 to 0.648 V over tt, ss and ff against 1.8 to 2.7 mV without it, clean-clone CI run of commit 7e911e0 |
| short_rp | cuts Rp to a quarter (1.26 kΩ at tt), so the trim clamps at code 31 short of its target | bandwidth (model bench): 1.48 to 1.71 MHz over tt, ss and ff against 3.37 to 3.78 MHz without it, clean-clone CI run of commit 7e911e0 |
| cut_via (signoff/ring_core.toml) | leaves out, in every stage of the layout script, the via that joins the p node's clamp emitter and load to the pair collectors | lvs: four unmatched nets of one npn13G2 emitter and one rppd end each, clean-clone CI run of commit 7e911e0 |

## 7. Building and testing

The tools are ngspice 45 with the Icarus co-simulation library, Icarus
Verilog, Python 3 with the packages of requirements.txt (NumPy, SciPy, pytest,
matplotlib and cocotb), the IHP SG13G2
kit under $PDK_ROOT, and for the flow Yosys, OpenROAD and ORFS under
$FLOW_HOME. The targets are listed below.

| command | what it does |
|---|---|
| `make` | installs the pinned Python packages when one is missing, builds the logic and runs the model bench at tt, which prints the loop's datasheet figures (13.8 CPU minutes and 10.2 minutes wall on 8 cores with `signoff sim` on commit 4ccbf15) |
| `make loop` | the loop bench at tt (split form; it characterises the corner itself, as in the clean-clone CI run of commit 7e911e0, where it took 4640 CPU s), with its lock transient in build/plots/, drawn also where a row is missed |
| `make figures` | the model and loop benches at tt, redrawing doc/figures/phase_noise_by_source.png and doc/figures/lock_transient.png |
| `make loop-full` | the whole loop on transistors at tt for 850 ns (about 75 CPU minutes), outside CI |
| `make flow` | the logic through the stock OpenROAD flow on 2 cores (about 1,040 CPU s and 10 minutes wall), printing the routed slack at slow and fast, the router's violations, cells, area and CPU (Section 5) |
| `make layout` | draws ring_core into build/gds/ring_core.gds with KLayout (a few seconds) |
| `make extract` | Magic's extraction of the drawn block through `signoff extract`, the same with identical fingers joined, and the schematic with the wiring lumped per net (build/extracted/) |
| `make band-settle` | the ring's frequency from 5 to 150 ns after a change between bands 15 and 16 at ff (about 20 CPU minutes), outside CI |
| `make test` | the project's tests: model, logic against the model in Icarus and ngspice, measurement code |
| `make bench BENCH=osc CORNER=ss` | one bench at one corner |
| `make signoff` | `signoff run signoff/arnica.toml` |
| `bash .ci/run` | installs the packages, runs `make test`, draws and extracts ring_core, empties the store of finished runs, then runs `signoff run` on every configuration in signoff/ side by side, the drawn block's at the lowest CPU priority so that it takes only the cores that the models configuration leaves idle (its time-outs are eight times its own, patience = 8), prints each one's output when it ends, and prints signoff/pending |

The benches keep each finished ngspice run in build/spice-cache
(benches/run_cache.py), under the SHA-256 of all that the run reads: the deck
with its included files inlined, the subcircuits that its instances reach,
every other file that a line names, the folder's .spiceinit, and ngspice and
the kit's files by path, size and change time. A run of the same inputs takes
the log and data files of the first from the store, and two runs of one key
wait for each other, so the model and loop benches at a corner share their
characterisation runs, and a planted fault simulates again only the decks
that reach the block it changes (short_rp: the pump table, the check of the
trim's codes, the pump's rest run and the .noise run of vp). A deck with a
co-simulation always runs. ngspice runs on one thread with fixed seeds, so a
stored run's files are those a new run would write: the model bench at tt
read back its 17 runs with every figure the same to the last digit
(`signoff sim` twice on commit 4ccbf15, 10.2 minutes and then 56 s of wall
time). `.ci/run` and every make target that runs a bench empty the store
first, so that each figure comes from a simulation in that run;
ARNICA_SPICE_CACHE=off runs every deck. The benches that use it print
reused_runs and reused_cpu_s, and their cpu_s counts only the runs they
simulated.

The wall time of a sign-off run on 8 cores is one chain: the loop bench's
characterisation runs at ff, then its ring run, start runs and ten cycles. The
runs of that chain keep the normal priority, and every other ngspice run that
a bench starts, and the flow, runs at nice 5 (benches/spice_run.py,
Priority), since they only have to end before it; a run's CPU time is the
same either way.

The last whole run of `.ci/run` was made on a clean clone of commit 74aaabd,
which adds substrate ties to the drawn block, with a copy of the shared folder
beside it, an empty HOME and CI=true, and measured with GNU time, with nothing
else on the machine. It exited 0 in 76.6 minutes on 8 cores and used 28157 CPU
s (27990 user, 167 system), inside the 90 minutes but over the 20,000 CPU s
set for this step and the plan's 10,860 s (pending, ci-cpu). `make test`
passed 720 tests. signoff/arnica.toml
ended SIGNOFF OPEN with lock passed, the spec check 37 of 42 items (4327 s of
wall time), the same five rows failing, each on the pending list, and all
three faults caught (120 s); signoff/ring_core.toml ended SIGNOFF PASS (DRC
with no violation, LVS with 405 devices and 52 ports matched, 8 of 8 spec
items, cut_via caught). The new ties move Magic's wiring capacitance of the
tail nodes to vss by 0.002 fF (in 78 fF). Every figure of the osc, range,
bank, vce, pump, model, div, logic and flow benches and of the drawn block's
core and drawn benches is the same as in the run of commit 8ab7821 at the
digits that this README and signoff/pending give (the earlier run's full
reports were not kept to compare); those of the loop bench's settling runs and ten cycles moved
(lock 7.9, 15.6 and 8.8 ppm at tt, ss and ff against 8.1, 14.7 and 20.6 ppm,
lock_correction 13.4, 3.9 and 22.1% against 14.5, 3.8 and 20.8%), which shows
how far they move for a change that small; Sections 2 and 4 give this run's.
The loop bench at ff ended its ring run 27 minutes and its ten cycles (2145
CPU s) 74.5 minutes after `.ci/run` began.

The run before it, on a clean clone of commit 8ab7821, was made in the same
way. It exited 0 in 80.0
minutes on 8 cores and used 27247 CPU s (27101 user, 146 system), inside the
90 minutes but over the 20,000 CPU s set for this step with the drawn block
and the flow (design review, Section 7). `make test` passed 719 tests.
signoff/arnica.toml ended SIGNOFF OPEN: lock passed, the spec check 37 of 42
items (4563 s of wall time), and all three faults were caught (144 s). The
rows phase_spacing, range_high_cold, band_overlap_cold, hbt_vce and
loop_decisions failed, each on the pending list. Every figure of the spec
table, 108 in all, is the same to its last printed digit as in the run of
commit 7e911e0, and at ff, where that run's osc and loop benches passed their
time-outs, as in the run of commit d74f28d. signoff/ring_core.toml, the drawn block, ran beside
it at the lowest CPU priority and ended SIGNOFF PASS in 59.0 minutes: DRC with
no violation, LVS with 405 devices and 52 ports matched, 8 of 8 spec items
passed with its 11 figures the same as in the run of 7e911e0, and 1 of 1
fault (cut_via) caught. The wall time is the loop bench's chain at ff: its
ring run began 10 minutes into the models configuration's run, once signoff
had a free job slot, and its ten cycles ended 76 minutes in. The CPU time of
each bench by corner in that run is listed below (loop, model, pump, range,
bank, vce and drawn as the bench prints it, which counts only the runs it
simulated, osc as ngspice's elapsed time, core as the wall time from the first
to the last file of its three run folders), with the schematic with the drawn
wiring lumped per net in the ring but for the drawn and core benches, which
run the extracted netlist.

A second run, on a clean clone of commit d9ed159, whose changes since 8ab7821
are documents only, exited 0 in 99.2 minutes and used 32854 CPU s (32674 user,
180 system), with every figure of both configurations the same again: the
benches took 1.1 to 1.4 times their CPU time in the run of 8ab7821 (the ten
cycles at ff 3106 s against 2518 s, the osc bench at tt 695 s of ngspice
elapsed time against 464 s), so the loop bench at ff began its ring run 14
minutes in and its ten cycles ended 94 minutes in. The same code on this
machine thus took 80 to 99 minutes.

| bench | tt | ss | ff |
|---|---|---|---|
| loop (of which ten cycles; runs read back from the model bench) | 4024 s (1976 s; 12 runs) | 3462 s (1606 s; 14 runs) | 4870 s (2518 s; 12 runs) |
| model | 688 s | 1002 s | 910 s |
| osc (ngspice elapsed) | 464 s | 425 s | 558 s |
| range at -40 °C | 600 s | 563 s | 645 s |
| pump (runs read back) | 265 s (1) | 273 s (1) | 397 s (1) |
| bank | 84 s | 81 s (93 s at -40 °C) | 113 s |
| vce | 43 s | 44 s | 62 s |
| flow (no corner) | 1583 s | | |
| short_rp fault: model bench again (runs read back) | 69 s (13) | 74 s (15) | 68 s (13) |
| drawn (drawn block, extracted; band search and trim at ff only) | 216 s | 214 s | 1682 s, and 1730 s at 125 °C |
| core (drawn block, extracted) | the three corners in 2549 s of wall time | | |

The run before it, on commit 7e911e0, exited 1 (SIGNOFF FAIL) in 117.5
minutes on 8 cores and used 32503 CPU s (32322 user, 181 system): the osc
bench at ff and the loop bench at ff ran past their time-outs of 15 and 75
minutes, every run shared the cores alike, the loop bench characterised each
corner again, and the planted short Rp reran the whole model bench at every
corner (1671 s). The project's CI then ran past its 120 minutes on commit
24e53e5, the same code with patience = 1.5 (doc/failures, ci-wall-time).

The run before that, on commit fcfce97, exited 1 (SIGNOFF FAIL) in 80.3 minutes
on 8 cores and used 19139 CPU s (19020 user, 119 system). `make test` passed
628 tests and the spec check 36 of 42 items, pump_code_28 failed at ff (trim
code 30, with the trim then forced at code 3), the open_band_switch fault could
not be planted because its patch no longer applied to the re-tuned schematic,
and signoff/ring_core.toml ended SIGNOFF PASS.

The run before those, on commit f70a1be, was made
with a copy of the shared folder beside it, an empty HOME and CI=true, and
measured with GNU time, with nothing else on the machine. It exited 0 in 67.1
minutes on 8 cores and used 15964 CPU s (15871 user, 93 system), inside the
16,000 CPU s and 70 minutes set for this step before the layout, the spread
bench and the flow join it (design review, Section 6), but over the
plan's 181 CPU minutes (10,860 s) and the 14,400 CPU s of 120 minutes on 2
cores (pending, ci-cpu). `make test` passed 586 tests, lock passed, the spec
check ended OPEN with 34 of 42 items passed and every failure on the pending
list (3203 s of wall time), and all three faults were caught (747 s). Against
the clean-clone run of commit 89106b3 (21,821 CPU s, 88.4 minutes), the planted
open band switch now reruns the short bank bench (162 CPU s for three corners)
in place of the osc bench, and the ten cycles' chain runs beside the settling
runs; the loop bench's ring run that reads the transistor ring for the word
(285 to 414 s a corner) and its start runs after the ring's start-up (251 to
380 s a corner), the ISF run placed from the ring's own crossings and the
bank bench (233 s) were added. The loop bench at ff sets the wall time: its
characterisation, ring run, start runs and ten cycles follow one another, and
the faults follow the spec check. Earlier clean-clone runs, in the same way:
commit 98812ca 16388 CPU s and 69.4 minutes, 19da560 15986 CPU s and 67.0
minutes, 879d5af 18819 CPU s and 77.2 minutes (one more ngspice run shared the
machine for its first 20 minutes), 89106b3 21821 CPU s and 88.4 minutes. A
run's CPU time grows with the number of runs that share the machine with it
(the model bench's ring scan deck took 70 CPU s alone and 81 to 92 s with
seven copies at once; doc/failures, loop-bench-cpu), and the same benches
took 15 to 30% more CPU in the run of 89106b3 than in that of 879d5af. No run
of `.ci/run` on a 2-core machine has been made.

The CPU time of each bench in the clean-clone CI run of commit f70a1be is
listed below with the plan's budget (one thread a run, user time, the benches
sharing the machine). The osc figure is ngspice's elapsed time, because the
osc and div decks are signoff's own runs and print no CPU time; the div
figures come from an earlier release's table.

| bench | tt | ss | ff | budget | runs in `signoff run` |
|---|---|---|---|---|---|
| osc (ngspice elapsed) | 431 s | 409 s | 535 s | 360 s | every corner |
| bank | 51 s | 50 s, and 61 s at -40 °C | 71 s | | every corner and ss at -40 °C, and again at every corner for the open_band_switch fault (51, 50 and 61 s) |
| range, at -40 °C | 365 s | 339 s | 417 s | 180 s | every corner at -40 °C |
| pump | 246 s | 257 s | 309 s | 180 s | every corner |
| model | 556 s | 583 s | 718 s | 360 s | every corner, and again for the short_rp fault (432, 455 and 549 s) |
| loop (split form) | 2712 s | 2418 s | 3213 s | 1320 s | every corner |
| loop, of which ten cycles on transistors | 1112 s | 929 s | 1357 s | | |
| loop, of which the ring run and the two start runs | 345 s, 283 s | 285 s, 251 s | 414 s, 380 s | | |
| loop, of which the settling runs at N = 28 and 32 | 276 s, 281 s | 278 s, 255 s | 270 s, 276 s | | |
| vce | 32 s | 28 s | 43 s | | every corner |
| div, at -40 °C | 148 s | 173 s | 136 s | | every corner at -40 °C |
| cp | 132 s | 138 s | 140 s | | no row reads it |
| bias, tailnoise | 10, 2 s | 9, 2 s | 10, 1 s | | no row reads them |
| logic | 72 s (no corner) | | | 120 s | once, and again for the efm_sign fault (69 s) |
| flow (2 cores) | 1039 s (no corner, run flow_sim3, not in a CI run) | | | 600 s | once |
| make test | 70 s of wall time | | | 180 s | once |
| loop_full (850 ns on transistors, make target) | 4455 s | | | | no |
| band_settle (make target, at ff) | | | 1517 s | | no |

The budget of the plan's Section 5 is listed below against the same run.

| bench | corners | CPU minutes, plan | measured, clean-clone CI of commit f70a1be |
|---|---|---|---|
| osc | 3 | 6 each | 6.8 to 8.9 each (ngspice elapsed) |
| range | 3 | 3 each | 5.7 to 6.9 each |
| pump | 3 | 3 each | 4.1 to 5.2 each |
| model | 3 | 6 each | 9.3 to 12.0 each |
| loop | 3 | 22 each | 40.3 to 53.6 each (ten cycles 15.5 to 22.6) |
| spread | tt | 20 | not built |
| ring_core drawn | 3 | 5 each | not built |
| logic, vce, make test | one, 3, one | 6 | 1.2, 1.7, about 1.2 (wall) |
| flow | one | 10 | 17.3 (flow bench, run flow_sim3, 2 cores, not in a CI run) |
| faults | per row | 20 | 27.8 for three (12.5 minutes wall) |
| bank (not in the plan's table) | 3, and ss at -40 °C | | 3.9 |
| div (not in the plan's table) | 3 at -40 °C | | not printed |
| total | | 181 | 266 (15,964 s, 67.1 minutes wall on 8 cores) before the spread bench, the flow and the layout |
