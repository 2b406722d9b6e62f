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

The rows and their state are listed below (schematic throughout). The osc,
pump and logic figures come from the run of `signoff run` made by `.ci/run` on
a clean clone of the commit that added the dummy bias outputs, and the loop
figure from the first closed loop's run.

| row | limit | figure | run | state |
|---|---|---|---|---|
| range_low | 2.7 GHz at most | 2.04 GHz (tt), 1.77 GHz (ss), 2.45 GHz (ff) | osc bench, schematic, signoff sim while designing | met |
| range_high | 3.3 GHz at least | 4.06 GHz (tt), 3.47 GHz (ss), 4.85 GHz (ff) | osc bench, schematic, signoff sim while designing | met |
| band_overlap | 20% at least | 57.1% (tt), 58.0% (ss), 58.6% (ff) | osc bench, schematic, signoff sim while designing | met |
| bandwidth | 3 to 5 MHz | none | model bench, not in the configuration | pending |
| phase_margin | 55° at least | none | model bench, not in the configuration | pending |
| lock_time | 5 µs at most | none | model bench, not in the configuration | pending |
| jitter | 8 ps at most | none | model bench, not in the configuration | pending |
| quantization_jitter | 2 ps at most | none in sign-off | model bench, not in the configuration | pending |
| reference_spur | -35 dBc at most | -45.2 dBc (tt), -45.3 dBc (ss), -47.0 dBc (ff) | pump bench, schematic | met |
| phase_spacing | 4° at 3σ | none | spread bench, not built | pending |
| lock_typical | 50 ppm at most, tt | 1.36 ppm | loop bench at tt, schematic, verification run (pump code 26) | met |
| lock | 50 ppm at most, every corner | 10.5 ppm at tt, none at ss and ff | loop bench, schematic | pending: no presets at ss and ff |
| lock_count, lock_correction | 0, 50% at most | none | ten cycles of the split form, not finished | pending |
| model_agreement | 20% at most | none | loop bench, no phase-step run yet | pending |
| power | 200 mW at most, tt | none | loop bench drives one lane tap only | pending |
| logic_failures, logic_cases, logic_reset | 0, 4 at least, 0 | 0, 13, 0 | logic bench (Icarus with the model's plant) | met |
| setup_slack, hold_slack, route_violations | 0 ns at least, 0 ns at least, 0 | none | OpenROAD flow, not built | pending |
| core_area (reported) | | none | ring_core layout, not drawn | not reported |

The closed loop at tt is listed below in more detail (loop bench, schematic,
CPU time of the closed-loop transient alone on one core). That run preset
pump code 28 of the first-cut pump (322 µA). The pump now gives Icp on its
step, so the loop presets code 26 (335 µA, Section 4) for the same gain.

| figure | value |
|---|---|
| preset | band 23, tail code 15, pump code 28 (26 in the verification run), BBPD trim code 10, vp from the pump's Vcm |
| phase error at the first comparison | +100.0 ps |
| settling time to 5 ps of the final phase error | 510 ns |
| final phase error (divider minus reference) | -551 ps |
| mean frequency error, last 20 reference cycles | 10.5 ppm (signed -10.5 ppm) |
| vp, mean of the last 200 ns | 1.174 V |
| CPU time of the 850 ns transient | 4479 s |

These loop figures are from the ring before its repair for start-up and
range. With the repaired ring the loop presets band 22 (one below the osc
bench's band 23) and pump code 27 (the pump bench's at tt); LOOP_RESULT.

The lock transient from that run is shown in doc/figures/lock_transient.png.
The ring starts about 6% fast, so the first cycles pull the phase error to
-1.15 ns, and the loop then settles on a static error of -551 ps that holds the
ring's preset offset with vp near 1.17 V. Over the first 400 ns the frequency
at a given vp falls by about 1%, with a time constant near that of the 1.5 MHz
DAC filter, and this slow drift sets the settling time. Its cause is not
isolated yet.
The integral path, at Ki = 2 LSB, moves the tail by about one cell in 1000
reference cycles, so it removes the static error only over tens of
microseconds, far beyond this run. At 75 CPU minutes the run is over the
30-minute budget of a corner, so the split form of the loop bench is still to
come (signoff/pending).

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
| ring_core | osc | least band overlap | 57.1% | 37% |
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

The ring figures come from `signoff sim` of the osc bench at tt, ss and ff
made while designing the repaired ring (schematic, with wire loads estimated
from a floorplan; at tt and ff with 2.0 ns band windows, at ss with the
committed 2.4 ns ones). At ff the ring covers 2.45 to 4.85 GHz with 58.6%
overlap, Kvp 0.66 GHz/V, start-up 10.8 ns and 2.29 V the largest Vce; at ss
it covers 1.77 to 3.47 GHz with 58.0% overlap, Kvp 0.44 GHz/V, start-up
12.7 ns and 2.00 V the largest Vce. The drift (316 ppm/K at tt, 390 at ss,
323 at ff) misses the plan's 300 ppm/K, and the largest Vce misses the kit's
1.6 V at every corner (signoff/pending). The osc bench took 731 CPU s at tt,
899 at ss and 1069 at ff, against its 5 minutes.
The bias figure at ss comes from a run of the bias bench at ss during design.
The pfdbbpd and cp figures at ss and ff come from `signoff sim` of those
benches at each corner. The cp bench feeds the pump from an ideal 25 µA
reference to isolate the pump; the pump bench below uses the real bias.

The pump bench locks refbuf, the PFD, lvl_up and the pump at the code the trim
would choose, with the BBPD trim code nearest the PFD's zero and the skew that
remains, and reads the oscillator gain from a short ring run at the same
corner. Its figures are listed below (the pump bench in the `signoff run` of
`.ci/run` on a clean clone of the commit that added the dummy bias outputs,
schematic; `signoff sim` runs before it gave the same figures).

| figure | tt | ss | ff |
|---|---|---|---|
| Kvp, start-up drift removed | 0.580 GHz/V | 0.536 GHz/V | 0.684 GHz/V |
| pump code for N = 32 | 18 | 17 | 17 |
| BBPD trim code, offset left | 10, 3.3 ps | 10, -3.3 ps | 11, 0.2 ps |
| vp ripple at 100 MHz | 1.89 mV | 2.02 mV | 1.31 mV |
| reference spur | -45.2 dBc | -45.3 dBc | -47.0 dBc |
| CPU time | 148 s | 145 s | 185 s |

These pump figures are from the ring before its repair. With the repaired
ring, `signoff sim` of the pump bench at tt reads Kvp 0.385 GHz/V at band 16
(2.85 GHz), chooses pump code 27, trim code 10 with 3.3 ps left, and gives a
spur of -46.1 dBc in 137 CPU s.

## 4. Loop design

The loop is designed from the oscillator gain measured on the osc bench, not
from a hand value. The proportional loop gain is Icp·Rp·Kvp/(N·s), and the
pump code is chosen so that Icp·Rp·Kvp = 2π·3.3 MHz·N, which places the closed
loop's -3 dB point at 4.0 MHz once the sampling delay and the ripple pole are
counted. The figures at tt are listed below (osc and cp benches, schematic).
The pump current at a code is interpolated between the measured codes 15 and
31 of the cp bench.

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

The verification run of `.ci/run` on a clean clone (pump code 26, dummy bias
outputs, `rshunt` on every node) gave 1.36 ppm, a settling time of 490 ns, a
final phase error of -498 ps and vp of 1.173 V at tt, in 5478 CPU s for the
850 ns transient.
