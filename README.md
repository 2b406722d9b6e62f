# arnica-spine

arnica-spine is a hybrid PLL in IHP SG13G2 that multiplies a 100 MHz reference
by N = 28 or 32 to an eight-phase 2.8 or 3.2 GHz clock, and carries it on a CML
spine to four lane taps of half-rate 5.6 or 6.4 Gb/s receivers. The
proportional path is analog: a tristate PFD drives a cascoded charge pump into
an rppd resistor, and that voltage (vp) moves a four-stage npn13G2 CML ring
through a transconductor in its tails. The integral path is digital: a
sense-amplifier bang-bang detector steps a 16-bit accumulator, whose word
reaches a 31-cell unary tail DAC through a nested bus-split 1-2-3 third-order
error-feedback modulator (EFM3) and an RC low-pass with its pole near 1.5 MHz.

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
the commit that repaired the ring (the ring's start-up and range), and the
loop figure from `signoff sim` of the loop bench at tt on the same commit.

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
| reference_spur | -35 dBc at most | -46.1 dBc (tt), -45.6 dBc (ss), -48.2 dBc (ff) | pump bench, schematic, CI run | met |
| phase_spacing | 4° at 3σ | none | spread bench, not built | pending |
| lock_typical | 50 ppm at most, tt | 0.445 ppm (6.06 ppm in a signoff sim) | loop bench at tt, schematic, CI run (band 22, pump code 27) | met |
| lock | 50 ppm at most, every corner | 0.445 ppm at tt, none at ss and ff | loop bench, schematic, CI run | pending: no presets at ss and ff |
| lock_count, lock_correction | 0, 50% at most | none | ten cycles of the split form, not finished | pending |
| model_agreement | 20% at most | none | loop bench, no phase-step run yet | pending |
| power | 200 mW at most, tt | none | loop bench drives one lane tap only | pending |
| logic_failures, logic_cases, logic_reset | 0, 4 at least, 0 | 0, 13, 0 | logic bench (Icarus with the model's plant), CI run | met |
| ring_startup (the project's) | 50 ns at most | 12.0 ns (tt), 12.7 ns (ss), 10.8 ns (ff) | osc bench, schematic, signoff sim | met |
| ring_vce (the project's) | 1.6 V at most | 2.22 V (tt), 2.00 V (ss), 2.29 V (ff) | osc bench, schematic, signoff sim | pending |
| setup_slack, hold_slack, route_violations | 0 ns at least, 0 ns at least, 0 | none | OpenROAD flow, not built | pending |
| core_area (reported) | | none | ring_core layout, not drawn | not reported |

The closed loop at tt with the repaired ring is listed below (loop bench,
`signoff sim` at tt of the commit that repaired the ring, schematic; CPU time of
the closed-loop transient alone on one core). It presets band 22, one below
the osc bench's band 23 at code 15 because the loop's own loads run the ring
about one band faster, and pump code 27, the pump bench's at tt.

| figure | value |
|---|---|
| preset | band 22, tail code 15, pump code 27, BBPD trim code 10, vp from the pump's Vcm |
| phase error at the first comparison | +100.0 ps |
| settling time to 5 ps of the final phase error | 59 ns |
| final phase error (divider minus reference) | -1067 ps |
| mean frequency error, last 20 reference cycles | 6.06 ppm |
| vp, final | 1.074 V |
| CPU time of the 850 ns transient | 4455 s |

The lock transient from that run is shown in doc/figures/lock_transient.png.
The ring now settles within about 12 ns of its start, so the slow 1% drift of
the earlier ring's loop (510 ns to settle, with a time constant near the DAC
filter's) is gone and the loop settles in 59 ns. It settles on a static error
of -1.07 ns, which holds the ring's preset offset through the proportional path
with vp near 1.07 V, so the pump pulses about 1 ns each cycle and vp swings by
about 0.3 V. The integral path, at Ki = 2 LSB, moves the tail by about one cell
in 1000 reference cycles, so it removes the static error only over tens of
microseconds, far beyond this run: the loop is frequency locked, not phase
locked (signoff/pending, loop-phase-lock). At 74 CPU minutes the run is over
the 30-minute budget of a corner, so the split form of the loop bench is still
to come (signoff/pending). The earlier ring's run (band 23, pump code 26) gave
1.36 ppm with a -498 ps static error in 5478 CPU s.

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
remains, and reads the oscillator gain from a short ring run at band 16 at the
same corner. Its figures with the repaired ring are listed below (the pump
bench in the `signoff run` of `.ci/run` on a clean clone of the commit that
repaired the ring, schematic).

| figure | tt | ss | ff |
|---|---|---|---|
| Kvp at band 16, start-up drift removed | 0.385 GHz/V | 0.358 GHz/V | 0.478 GHz/V |
| Rp | 4.94 kΩ | 5.54 kΩ | 4.41 kΩ |
| pump code for N = 32 | 27 | 26 | 24 |
| BBPD trim code, offset left | 10, 3.3 ps | 10, -3.3 ps | 11, 0.2 ps |
| vp ripple at 100 MHz | 2.57 mV | 2.94 mV | 1.63 mV |
| reference spur | -46.1 dBc | -45.6 dBc | -48.2 dBc |
| CPU time | 142 s | 137 s | 179 s |

With the earlier ring the same bench read 0.58, 0.54 and 0.68 GHz/V and chose
codes 18, 17 and 17. The repaired ring's Kvp at band 16 sits below the window
that keeps the code within 4 to 27 on both channels (signoff/pending,
ring_core-power-kvp).

## 4. Loop design

The loop is designed from the oscillator gain measured on the osc bench, not
from a hand value. The proportional loop gain is Icp·Rp·Kvp/(N·s), and the
pump code is chosen so that Icp·Rp·Kvp = 2π·3.3 MHz·N, which places the closed
loop's -3 dB point at 4.0 MHz once the sampling delay and the ripple pole are
counted. The figures at tt are listed below (osc and cp benches, schematic).
The pump current at a code is interpolated between the measured codes 15 and
31 of the cp bench. These figures are from the ring before its repair for start-up and
range; the repaired ring's pump codes, from the pump bench, are in Section 3.

| quantity | N = 28 | N = 32 |
|---|---|---|
| Kvp at vp = 1.25 V | 0.406 GHz/V | 0.406 GHz/V |
| Rp | 4.94 kΩ | 4.94 kΩ |
| target Icp·Rp·Kvp | 5.81·10⁸ Hz | 6.63·10⁸ Hz |
| Icp needed | 290 µA | 331 µA |
| pump code, Icp | 22, 286 µA | 26, 335 µA |
| Icp·Rp·Kvp at that code | 5.74·10⁸ Hz | 6.73·10⁸ Hz |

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

## 7. Building and testing

The tools are ngspice 45 with the Icarus co-simulation library, Icarus
Verilog, Python 3 with the packages of requirements.txt (NumPy, SciPy, pytest,
matplotlib and cocotb), and the IHP SG13G2
kit under $PDK_ROOT. The targets are listed below.

| command | what it does |
|---|---|
| `make` | builds the logic and runs the closed loop at tt, writing doc/figures/lock_transient.png |
| `make test` | the project's tests: model, logic against the model in Icarus and ngspice, measurement code |
| `make bench BENCH=osc CORNER=ss` | one bench at one corner |
| `make signoff` | `signoff run signoff/arnica.toml` |
| `bash .ci/run` | installs the packages, runs `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

The last whole run of `.ci/run` on a clean clone, with the ring repaired for
start-up and range (commit 389b2f7), ended in SIGNOFF FAIL with exit 1: the
spec check was OPEN with 8 of 22 rows met (range_low, range_high and
band_overlap at every corner; reference_spur at every corner; lock_typical
0.445 ppm at tt; logic_failures 0, logic_cases 13, logic_reset 0), the fault
efm_sign was caught, and the two goals on the osc bench's start-up and Vce
measured nothing, because a goal judges the run's own figures and not a
bench's. The next commit makes them the project's rows ring_startup and
ring_vce, checked with `signoff sim` of the osc bench at tt, ss and ff; the
whole `.ci/run` was not repeated on it. That run took 82 minutes on 8 cores and
8193 CPU s in all. The loop's 850 ns transient at tt took 4582 CPU s in it
(0.445 ppm, settling 59 ns, final phase error -1063 ps), and 4455 CPU s with
6.06 ppm in a `signoff sim` of the same commit.

The CPU time of each bench, from the runs named, is listed below (one thread
a run).

| bench | tt | ss | ff | run |
|---|---|---|---|---|
| osc | 822 s | 1018 s | 1223 s | `signoff sim`, committed deck |
| pump | 142 s | 137 s | 179 s | CI run |
| loop (850 ns transient) | 4582 s | | | CI run |
| logic | 67 s (no corner) | | | CI run |
| cp, pfdbbpd, bias, tailnoise, div, spine | not recorded | | | no row reads them, so `signoff run` does not run them |
