# arnica-spine

arnica-spine is a hybrid PLL in IHP SG13G2 that multiplies a 100 MHz reference
by N = 28 or 32 to an eight-phase 2.8 or 3.2 GHz clock, and carries it on a CML
spine to four lane taps of half-rate 5.6 or 6.4 Gb/s receivers. The
proportional path is analog: a tristate PFD drives a cascoded charge pump into
an rppd resistor, and that voltage (vp) moves a four-stage npn13G2 CML ring
through a transconductor in its tails. The integral path is digital: a
sense-amplifier bang-bang detector steps a 16-bit accumulator, whose word
reaches a 31-cell unary tail DAC through a nested bus-split 1-2-3 third-order
error-feedback modulator (EFM3) and an RC low-pass with its pole near 1.1 MHz
at tt (0.8 MHz at ss, loop bench).

## 1. Block diagram

The leaf blocks and their connections are shown below. Each leaf is one
hand-written SPICE subcircuit in circuits/, and circuits/pll_top.spice wires
them for the loop bench.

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
model or an extracted layout. No layout is drawn yet, so no figure is
extracted. A row marked pending is listed with its reason in signoff/pending.

The rows and their state are listed below (schematic throughout). The figures
marked CI run come from the `signoff run` made by `.ci/run` on a clean clone of
the commit that repaired the ring (the ring's start-up and range). The loop
and pump figures come from `signoff sim` of those benches at each corner on
the working tree of this commit, named in Sections 2 and 4.

| row | limit | figure | run | state |
|---|---|---|---|---|
| range_low | 2.7 GHz at most | 2.04 GHz (tt), 1.77 GHz (ss), 2.45 GHz (ff) | osc bench, schematic, CI run | met |
| range_high | 3.3 GHz at least | 4.06 GHz (tt), 3.47 GHz (ss), 4.85 GHz (ff) | osc bench, schematic, CI run | met |
| band_overlap | 20% at least | 57.0% (tt), 58.0% (ss), 58.5% (ff) | osc bench, schematic, CI run | met |
| bandwidth | 3 to 5 MHz | none | model bench, not in the configuration | pending |
| phase_margin | 55° at least | none | model bench, not in the configuration | pending |
| lock_time | 5 µs at most | none | model bench, not in the configuration | pending |
| jitter | 8 ps at most | none | model bench, not in the configuration | pending |
| quantization_jitter | 2 ps at most | none in sign-off | model bench, not in the configuration | pending |
| reference_spur | -35 dBc at most | -45.5 dBc (tt), -44.7 dBc (ss), -47.4 dBc (ff) | pump bench, schematic, signoff sim | met |
| phase_spacing | 4° at 3σ | none | spread bench, not built | pending |
| lock_typical | 50 ppm at most, tt | 0.02 ppm | loop bench, settling run, signoff sim | met |
| lock | 50 ppm at most, every corner | 0.02 ppm (tt), 15.6 ppm (ss), 4.7 ppm (ff) | loop bench, settling run, signoff sim | met |
| lock_count | 0 | 0 at every corner | loop bench, ten cycles on transistors, signoff sim | met |
| lock_correction | 50% at most | 45.6% (tt), 67.1% (ss), 74.3% (ff) | loop bench, ten cycles on transistors, signoff sim | pending |
| model_agreement | 20% at most | 35.9% (tt), 130.8% (ss), 67.5% (ff) | loop bench against the cycle model, signoff sim | pending |
| power | 200 mW at most, tt | 176.4 mW | loop bench, ten cycles with the full spine, signoff sim | met |
| loop_phase_lock (the project's) | 25 ps at most | 5.6 ps (tt), 9.5 ps (ss), 3.1 ps (ff) | loop bench, settling run, signoff sim | met |
| loop_decisions (the project's) | 1 at least | 0 (tt), 0 (ss), 2 (ff) | loop bench, settling run, signoff sim | pending |
| pump_code_28, pump_code_32 (the project's) | 4 to 27 | 18 and 18 (tt), 16 and 14 (ss), 13 and 19 (ff) | pump bench, signoff sim | met |
| logic_failures, logic_cases, logic_reset | 0, 4 at least, 0 | 0, 13, 0 | logic bench (Icarus with the model's plant), CI run | met |
| ring_startup (the project's) | 50 ns at most | 12.0 ns (tt), 12.7 ns (ss), 10.8 ns (ff) | osc bench, schematic, signoff sim | met |
| ring_vce (the project's) | 1.6 V at most | 2.22 V (tt), 2.00 V (ss), 2.29 V (ff) | osc bench, schematic, signoff sim | pending |
| setup_slack, hold_slack, route_violations | 0 ns at least, 0 ns at least, 0 | none | OpenROAD flow, not built | pending |
| core_area (reported) | | none | ring_core layout, not drawn | not reported |

The loop bench runs the split form of the specification at every corner. It
first characterises the ring with its IP loads on transistors at the band
nearest 3.2 GHz at tail code 15 (band scan, Kvp read 12.5 ns after each vp
step, the step per DAC cell and the tail pole from two runs that differ only in
the code), then the pump (Rp, Icp up and down at the chosen code, the ripple
pole, vp at rest) and the BBPD trim. The settling run closes the loop for
1.2 µs with ring_core and the dividers stood in by a model fitted to that
characterisation (benches/ring_div_fit.spice), every other block on
transistors, the integral path in Icarus through d_cosim, the accumulator
preset from the characterisation and a 100 ps phase error. The ten-cycle run
then starts every block on transistors, with the full spine, from the
settling run's band, word and phase, steps the reference 50 ps late after the
fifth edge and runs ten more cycles. The figures are from `signoff sim` of the
loop bench at each corner on the working tree of this commit (schematic
throughout).

| figure | tt | ss | ff |
|---|---|---|---|
| band, ring at code 15 | 22, 3.166 GHz | 30, 3.234 GHz | 12, 3.208 GHz |
| Kvp, step per cell, tail pole | 0.557 GHz/V, 8.28 MHz, 1.12 MHz | 0.642 GHz/V, 8.83 MHz, 0.78 MHz | 0.610 GHz/V, 8.27 MHz, 1.45 MHz |
| pump code, Icp, Rp, ripple pole | 18, 237 µA, 4.94 kΩ, 39.3 MHz | 14, 171 µA, 5.54 kΩ, 32.0 MHz | 19, 275 µA, 4.41 kΩ, 48.3 MHz |
| BBPD trim code | 10 | 10 | 11 |
| preset tail code (word / 2048) | 18.87 | 10.93 | 13.86 |
| lock: mean frequency error, last 20 cycles | 0.02 ppm | 15.6 ppm | 4.7 ppm |
| mean phase error, last 20 cycles | -5.6 ps | -9.5 ps | -3.1 ps |
| BBPD decisions early, last 20 cycles | 20 of 20 | 20 of 20 | 18 of 20 |
| settling time to 5 ps of the final phase error | 570 ns | 650 ns | 610 ns |
| ten cycles: miscounts | 0 | 0 | 0 |
| ten cycles: residual of the 50 ps step | 45.6% | 67.1% (overshoot) | 74.3% |
| ten cycles: largest difference from the model | 35.9% | 130.8% | 67.5% |
| power, both supplies, full spine | 176.4 mW | 171.0 mW | 194.5 mW |
| CPU time of the bench | 2251 s | 2106 s | 2844 s |

Every corner holds its frequency within 16 ppm and its phase within 10 ps
of the PFD zero, so the rows lock, lock_typical and loop_phase_lock are met.
The integral path steps 2 LSB a cycle, about 8 kHz, and the preset word is
off by about 0.07 of a cell, so at tt and ss every decision of the last 20
cycles is still early at 1.2 µs (the project's row loop_decisions, pending).
The ten cycles on transistors count exactly 32 ring cycles in every divider
period and draw 176 mW at tt, so lock_count and power are met. The step
response is not yet clean: the transistor ring starts from a kick and runs
about 0.9% fast for its first 10 ns, and its tail filter starts at the preset
word's whole code while the modulator averages the fraction, so the phase
still drifts by 20 to 50 ps over the ten cycles after the step
(doc/failures, loop-ten-cycle-start). lock_correction is met at tt only, and
model_agreement is missed at every corner (pending). The whole transistor
loop of earlier runs stays a make target (`make loop-full`, 850 ns at tt,
4455 CPU s); its last result, on the one-tap pll_top with band 22 and pump
code 27, was 6.06 ppm with a static error of -1067 ps.

The settling transient at tt is shown in doc/figures/lock_transient.png.

![lock transient](doc/figures/lock_transient.png)


## 3. Block benches

The first-cut blocks were designed on their own benches, run with
`make bench BENCH=name CORNER=tt`. The figures below are from those runs
(schematic, typical corner unless stated). No locked row reads them, so
`signoff run` does not repeat them.

The figures are listed below, with the budget of the plan for each.

| block | bench | figure | tt | budget |
|---|---|---|---|---|
| refbuf | pfdbbpd | edge, 20 to 80% | 32 ps | under 80 ps |
| pfd | pfdbbpd | reset pulse | 323 ps (457 ps ss, 237 ps ff) | 0.2 to 0.5 ns |
| pfd | pfdbbpd | dead zone | 0 ps | none |
| bbpd | pfdbbpd | PFD-to-BBPD zero offset, untrimmed (code 8) | 15.9 ps (19.8 ps ss, 13.1 ps ff) | |
| bbpd | pfdbbpd | offset after trim | 1.5 ps, code 10 (-3.7 ps ss, code 10; -0.6 ps ff, code 11) | 15 ps |
| cp | cp | Icp at code 0, 3, 15, 31 | 12.7, 50.6, 200.6, 396.5 µA | (code+1)·12.5 µA |
| cp | cp | largest Icp error against the step, every corner | 2.1% (code 0 at ss) | |
| cp | cp | forced current against Icp, codes 3 and 15, every corner | 0.36% at most | 1% |
| cp | cp | UP/DN mismatch at Vcm, over Vcm ± 0.4 V, every corner | 0.065%, 0.096% | 2%, 5% |
| cp | cp | Rp, ripple pole | 4.94 kΩ, 38.0 MHz (5.54 kΩ, 31.1 MHz ss; 4.41 kΩ, 46.8 MHz ff) | 5 kΩ, 30 to 50 MHz |
| lvl_up | cp | UP/DN skew | 0 ps | under 10 ps |
| cp, lvl_up | cp | power at code 15 | 3.6 mW | |
| ring_core | osc | lowest and highest frequency, codes 3 to 27 | 2.04, 4.06 GHz | 2.7, 3.3 GHz |
| ring_core | osc | least band overlap | 57.0% | 37% |
| ring_core | osc | Kvp at vp = 1.15 to 1.35 V, read 5 ns after the step | 0.52 GHz/V | about 0.6 GHz/V |
| ring_core | osc | Δf per cell, largest | 10.8 MHz | 12 MHz |
| ring_core | osc | drift at a fixed code, -40 to 125 °C | 316 ppm/K | 300 ppm/K |
| ring_core | osc | band nearest 3.2 GHz at code 15 | band 23, 3.221 GHz | |
| ring_core | osc | start-up, to 0.1% of the settled frequency | 12.0 ns | 50 ns |
| ring_core | osc | largest HBT Vce (pair XQ1B) | 2.22 V | 1.6 V |
| ring_core | osc | vddr current at codes 3 and 27 | 20.9, 22.5 mA | |
| cml_div2, cml2cmos, div78 | div | division ratio at 3.2 and 2.8 GHz | 32, 28 | 32, 28 |
| cml_div2 | div | input range divided correctly | 1.5 to 5 GHz | 2.2 to 4.0 GHz |
| cml2cmos | div | duty cycle | 48.3% | 45 to 55% |
| divider chain | div | delay, power | 752 ps, 13.7 mW | 20 mW |
| spine_drv | spine | far-tap swing, 20 to 80% edge | 404 mV, 40.7 ps | 250 mV, 60 ps |
| spine_drv | spine | power | 19.6 mW | 20 mW |
| bias | bias | start-up | 0.38 µs | 1 µs |
| bias | bias | filtered ring reference settled to 0.1% | 129 µs (157 µs at ss) | |
| bias | bias | ring reference drift, -40 to 125 °C | 0.51% | ±3% |
| bias | bias | pump reference drift, constant-gm ratio | 0.53%, 1.50 | |
| bias | tailnoise | ring reference noise at 100 kHz, 1 MHz | 3.1·10⁻⁸, 2.0·10⁻⁸ /√Hz | 4·10⁻⁸ /√Hz |

The ring figures at tt come from `signoff sim` of the osc bench at tt on the
committed deck (schematic, with wire loads estimated from a floorplan), 822 CPU
s. In the CI run the ring covers 1.77 to 3.47 GHz with 58.0% overlap at ss
(start-up 12.7 ns, largest Vce 2.00 V, 8.9 MHz a cell, 390 ppm/K) and 2.45 to
4.85 GHz with 58.5% overlap at ff (start-up 10.8 ns, largest Vce 2.29 V,
13.5 MHz a cell, 323 ppm/K). The CI run read Kvp 3 ns after its vp step, not 5
(a failure note has the cause; the deck is mended): `signoff sim` of the
mended deck reads 0.52 GHz/V at tt, 0.50 GHz/V at ss and 0.66 GHz/V at ff
(schematic). The drift misses the plan's
300 ppm/K at every corner and the largest Vce misses the kit's 1.6 V at every
corner (signoff/pending). The osc bench took 822 CPU s at tt, 1018 at ss and
1223 at ff with the mended deck, against its 5 minutes.
The bias figure at ss comes from a run of the bias bench at ss during design.
The pfdbbpd and cp figures at ss and ff come from `signoff sim` of those
benches at each corner. The cp bench feeds the pump from an ideal 25 µA
reference to isolate the pump; the pump bench below uses the real bias.

The pump bench locks refbuf, the PFD, lvl_up and the pump at the code the trim
would choose, with the BBPD trim code nearest the PFD's zero and the skew that
remains, and reads the oscillator gain from one ring run at the bands of both
channels at the same corner (Section 4). Its figures for the 3.2 GHz channel
are listed below (`signoff sim` of the pump bench at each corner on the
working tree of this commit, schematic).

| figure | tt | ss | ff |
|---|---|---|---|
| Kvp at the channel's band, read 12.5 ns after each step | 0.563 GHz/V | 0.653 GHz/V | 0.614 GHz/V |
| Rp | 4.94 kΩ | 5.54 kΩ | 4.41 kΩ |
| pump code for N = 32 | 18 | 14 | 19 |
| BBPD trim code, offset left | 10, 3.3 ps | 10, -3.3 ps | 11, 0.2 ps |
| vp ripple at 100 MHz | 1.89 mV | 1.78 mV | 1.40 mV |
| reference spur | -45.5 dBc | -44.7 dBc | -47.4 dBc |
| CPU time | 393 s | 458 s | 602 s |

At band 16 and 5 ns after each step the same bench had read 0.385, 0.358 and
0.478 GHz/V and chosen codes 27, 26 and 24 (CI run on the commit that repaired
the ring).

## 4. Loop design

The loop is designed from the oscillator gain measured at each corner, not
from a hand value. The proportional loop gain is Icp·Rp·Kvp/(N·s), and the
pump code is chosen so that Icp·Rp·Kvp = 2π·3.3 MHz·N, which places the closed
loop's -3 dB point at 4.0 MHz once the sampling delay and the ripple pole are
counted. The pump bench reads Kvp at the band each channel uses (the band
nearest 2.8 or 3.2 GHz at tail code 15) and prints the code for both channels.
Its figures are listed below (pump bench, `signoff sim` at each corner on the
working tree of this commit, schematic).
The codes are the project's rows pump_code_28 and pump_code_32, 4 to 27.

| corner | band, N = 28 / 32 | ring, GHz | Kvp, GHz/V | pump code | Rp |
|---|---|---|---|---|---|
| tt | 15 / 22 | 2.774 / 3.168 | 0.504 / 0.563 | 18 / 18 | 4.94 kΩ |
| ss | 23 / 30 | 2.741 / 3.235 | 0.501 / 0.653 | 16 / 14 | 5.54 kΩ |
| ff | 4 / 12 | 2.789 / 3.208 | 0.773 / 0.614 | 13 / 19 | 4.41 kΩ |

The gain is read 12.5 ns after each vp step, because the ring reaches only
about three quarters of its frequency change 5 ns after it (doc/failures,
ring_core-kvp-slow-settling).

The trim module (rtl/trim.sv) measures Icp·Rp·Kvp in the loop itself by
forcing the pump on at code 3 in each direction and counting the shift over
2000 reference cycles, so on silicon the code follows the ring's real gain.
The bandwidth row needs the model bench, which is not in the configuration yet.

The integral path runs at the tracking gain Ki = 2 LSB from closure on. The
11 low bits of the accumulator drive the EFM3 with the word split 1-2-8 (most,
intermediate and least significant parts), chosen in the model by error
masking over a bit-true sweep of the accumulator's fraction (model/README.md).
The linear noise shapes alone keep 1-1-9 masked, but with a near-constant
fraction its first-order stage makes an idle tone near 1.4 MHz that rises
above the third-order error, so 1-2-8, the next split by hardware, is used.
The model chooses Ki = 3 at 10 MHz a cell. The register keeps 2 until the
ring's cell step is final.

## 5. Logic and model

The control logic (rtl/, described in rtl/README.md) waits for the bias,
searches the band, trims the proportional gain, closes the loop, calibrates
the BBPD delay in lock and flags lock and loss of lock. Its self-checking
bench runs it in Icarus under cocotb, closed around the model's plant once a
reference cycle, and compares the DAC lines and the accumulator with the
model bit for bit on every cycle. The cases and their results from
`signoff sim` of the logic bench (90 CPU s, and 72 CPU s in the CI run) are
listed below.

| case | result |
|---|---|
| reset, at power-up and mid-run | no unknown output |
| lock at tt, N = 28 and N = 32 | bands 14 and 23, trim codes 24 and 28, BBPD code 10 |
| lock at ss, N = 28, and at ff, N = 32 | bands 25 and 8, trim codes 25 and 26 |
| ss at N = 32 and ff at N = 28 | status 4 with loss of lock, because the first-cut ring cannot reach those channels there |
| band landing near an edge | one re-centring, then lock at band 22 |
| ring drifting in lock | one re-centring, lock held without loss of lock |
| BBPD zero 30 ps early | calibration steps from code 8 to 6 |
| ring too slow in every band | status 4 with loss of lock |
| no divider clock | status 2 with loss of lock |
| divider stopping after lock | loss of lock, a new search, lock after a restart |
| garbled register writes | five writes refused, status bit set, lock held |

The plant's figures at ss and ff are partly scaled from tt (signoff/pending,
logic-plant-figures). The phase-domain model (model/, described in
model/README.md) holds the linear loop with the trim on quantised counts, the
cycle loop with the BBPD, accumulator and EFM3 bit-true, noise by source and
the quantization sweep. It takes every block parameter from a characterisation
file, and the model bench that measures that file at each corner is not in the
configuration yet. Its jitter and phase noise are estimates from simulated
sensitivities and device noise.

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
| efm_sign | flips one feedback sign of the EFM3 | logic_failures (logic bench) |
| open_band_switch | cuts the gate line of band bit 3, so none of its eight switches closes | band_overlap (osc bench): -211% at tt on a patched copy in `signoff sim`, against 57.0% |

## 7. Building and testing

The tools are ngspice 45 with the Icarus co-simulation library, Icarus
Verilog, Python 3 with the packages of requirements.txt (NumPy, SciPy, pytest,
matplotlib and cocotb), and the IHP SG13G2
kit under $PDK_ROOT. The targets are listed below.

| command | what it does |
|---|---|
| `make` | builds the logic and runs the loop bench at tt (split form), writing doc/figures/lock_transient.png |
| `make loop-full` | the whole loop on transistors at tt for 850 ns (about 75 CPU minutes), outside CI |
| `make test` | the project's tests: model, logic against the model in Icarus and ngspice, measurement code |
| `make bench BENCH=osc CORNER=ss` | one bench at one corner |
| `make signoff` | `signoff run signoff/arnica.toml` |
| `bash .ci/run` | installs the packages, runs `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

The last whole run of `.ci/run`, on a clean clone of the commit that brought
the split form (20ecfe6) with an empty HOME, took 69 minutes on 8 cores and
13772 CPU s, over the 100 minutes that 2 cores allow (signoff/pending,
bench-loop-cpu). `make test` passed, lock and both faults passed (1239 s), and
the spec check failed with 14 of 28 rows met: in that clone's mixed-case path
the loop bench's logic image did not load, so its settling runs ended 84 to
107 ps from the reference and loop_phase_lock failed (doc/failures,
loop-cosim-path-case). The commits after it name the image relative to the
run folder and fail any run whose co-simulation does not load. A second
`.ci/run`, on the first of them, hung in `make test` on a test that ran
ngspice with a missing image, and was stopped; the test now checks the log
text instead. No whole `.ci/run` has run on the last commit. The figures of
Sections 2 and 4 come from `signoff sim` runs in the working tree, whose path
is lowercase, and are not affected.

The CPU time of each bench, from the runs named, is listed below (one thread
a run).

| bench | tt | ss | ff | run |
|---|---|---|---|---|
| osc | 822 s | 1018 s | 1223 s | `signoff sim`, committed deck |
| pump | 393 s | 458 s | 602 s | `signoff sim`, Kvp at both channels' bands |
| loop (split form) | 2251 s | 2106 s | 2844 s | `signoff sim`, this commit |
| loop, of which ten cycles on transistors | 1228 s | 1100 s | 1564 s | same runs |
| loop_full (850 ns on transistors, make target) | 4455 s | | | `signoff sim` before the split form |
| logic | 67 s (no corner) | | | CI run |
| cp, pfdbbpd, bias, tailnoise, div, spine | not recorded | | | no row reads them, so `signoff run` does not run them |
