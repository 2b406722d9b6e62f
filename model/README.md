# arnica-spine model and integral-path logic

## 1. Design

The package arnica models the hybrid loop from one block characterisation.
Every block parameter comes from the characterisation file that the model
bench writes at its corner (BlockFigures in blocks.py), and none is typed in.
The package holds the integral path bit for bit (accumulator, nested bus-split
EFM3, thermometer lines), the published design equations of the EFM3, the
logic's proportional-gain trim on quantised counts, a linear phase-domain
loop, a cycle-based loop with the BBPD, accumulator and EFM3 in it, and the
output phase noise by source. Jitter and phase noise are estimates from
simulated sensitivities (the ring's ISF and its frequency change per tail
current) and device noise (.noise at the corner), not measurements.

`python3 -m arnica.report characterisation.json` prints every figure as a
`name = value` line, and `arnica.report.model_figures(block)` returns the same
list. It takes about 50 CPU seconds on the example and prints its own CPU time
as report_cpu_s. A missing, garbled or incomplete file fails with a message
and a non-zero exit. Given a second characterisation of the same process at
the other temperature extreme, it also prints crossing_bw_mhz_28 and
crossing_bw_mhz_32, the bandwidth with the pump code trimmed at one
temperature and the figures of the other, in both orders.

The characterisation gives Kvp, the cell step and the band for each channel
(looked up by `blocks.kvp`, `blocks.cell_step` and `blocks.channel_band`), the
Kvp step response as shares of the settled change at a few times, the
noise of v(vp, vref) by source group, and the tail current noise by line with
the ring's sensitivity to each line. The defaults of the integral path are
listed below.

| parameter | value | source |
|---|---|---|
| word split (MSB-ISB-LSB) | 1-2-8 | least hardware masked at the worst fraction (section 5) |
| Ki | 6 LSB | the logic's reset (cases.KI_RESET); the largest gain whose bang-bang limit cycle stays within 50/3 ppm is printed as ki_limit_lsb (section 4) |
| preset word | code 15, fraction 0 | middle of 3 to 27 |
| dither | zeroth order, 23-bit LFSR x^23 + x^18 + 1 | |

## 2. Figures

The figures below come from the model run on the example characterisation
(tests/cases/model_characterisation_example.json), about 50 CPU s. That file
is a test input near the tt schematic (Kvp 0.62 and 0.60 GHz/V at N = 28 and
32 with the step shares 0.48, 0.82, 0.88 and 1.0 at 1, 3, 5 and 20 ns,
Rp 4.92 kΩ, ripple pole 38.7 MHz, Icp = (code+1)·12.5 µA, 9.5 and 10 MHz per
cell, tail pole 1.5 MHz, 52 mW), not a measurement, so these are figures of
the model and not of the chip. The model bench prints the same names at each
corner from its own characterisation. The rows bw_mhz and pm_deg take the
channel with the least margin to its limits (3 to 5 MHz, 55° at least), and
the figures of both channels follow them.

| figure | value | meaning |
|---|---|---|
| bw_mhz | 3.72 | closed-loop -3 dB frequency of the sampled loop after the trim, channel of least margin |
| pm_deg | 79.4 | phase margin of the sampled loop after the trim, channel of least margin |
| bw_mhz_28, bw_mhz_32 | 3.72, 3.77 | the same at each channel |
| pm_deg_28, pm_deg_32 | 79.4, 79.5 | |
| trim_code_28, trim_code_32 | 15, 18 | pump code set by the trim (count differences 217 and 185) |
| ki_lsb | 6 | the logic's reset Ki, at which the loop runs; ki_limit_lsb (3 here) is the largest gain whose limit cycle holds 50/3 ppm on the example's 10 MHz cell |
| lock_us | 399.9 | time to hold 50 ppm (10-cycle mean) from the channel's band at code 15, with the EFM3 bit-true, worst of both channels and five phase errors at closure |
| lock_settle_us | 0.42 | the same with the DAC taking the accumulator word |
| lock_noise_ppm | 65 | largest 10-cycle mean frequency error after phase lock |
| lock_phase_us | 0.70 | time from closure to phase lock at the band search's worst landing, with the closure word the logic predicts (row lock_phase) |
| landing_offset_mhz | -30.6 | the worst landing's ring at code 15 against the channel, half a band step |
| landing_code_error | 0.14 | largest distance of the predicted closure code from the needed one, cells |
| landing_lock_us | 199.7 | time to hold 50 ppm from the worst landing, to the end of its 200 µs run |
| lock_phase_code15_us | 4.8 | time to phase lock from code 15 at the channel's band, without the prediction |
| jitter_ps | 5.53 | total over 10 kHz to 50 MHz, worse channel (N = 28), estimate |
| qjitter_ps | 0.92 | EFM3 quantization alone, worst of 176 fractions and both channels |
| free_running_dbc_1mhz | -81.7 | free-running ring at 1 MHz from 3.2 GHz, ring and tail, no loop |
| fom_dbc | -134.6 | L(1 MHz) + 10·log(P/1 mW) - 20·log(f0/1 MHz) |
| ramp_held | 1 | phase lock kept through 60 K in 1 ms both ways, codes 12 to 17, but for each band move's re-lock within 5 µs |
| ramp_moves, ramp_relock_us | 0, 0 | band moves of the ramps and the longest time from a move to phase lock and 50 ppm |
| cold_start_us | 330 | power-up to phase lock, with the bias wait of bias_settle_s |
| report_cpu_s | 49 | CPU time of the report itself |

lock_us is the time after which every 10-cycle mean of the fractional
frequency error stays within 50 ppm to the end of a 400 µs run, starting from
the channel's own band at code 15 with the preset word and the pump code of
the trim. The mean over 10 reference cycles is the measure that the lock_time
row names, and it averages the single periods' cell-to-cell steps of the
EFM3, which are no loss of lock. The window must hold to the end of the run,
because a loop that enters it and leaves it again has not locked, and a first
entry would hide the EFM3's bursts. The loop settles into 50 ppm in 0.4 µs (the
DAC taking the word), and the EFM3's shaped error at 9.5 to 10 MHz a cell
behind the tail pole holds the 10-cycle mean within 47 ppm after that, so
lock_us sits near the phase lock. The margin is small, and the example's
coarse cell step (10 MHz) moves lock_us to the end of the run.

The lock figures measure different things. lock_us is the lock_time row's
measure, 50 ppm over 10 cycles from code 15, and the proportional path alone
meets it within half a microsecond even while the integral path is still far
from its code. Phase lock is what the specification calls lock: the 20-cycle
mean timing error within 25 ps with both BBPD decisions present in the
window, held to the end of the run (cycle_loop.phase_lock_time). lock_phase_us
times it from closure at the worst landing that the band search leaves, half
the wider of the kept band's two band steps off at code 15, either way, at
both channels and five phase errors. The closure word there is the logic's
own prediction (preset.py, bit for bit with rtl/code_predict.sv) from counts
taken as the logic takes them. A row of the project's configuration holds it
to 5 µs. lock_phase_code15_us is the older start at code 15 without the
prediction, where the integral path must carry the whole offset at Ki LSB a
cycle.

## 3. Loop

The loop is modelled at the reference edges, where it is sampled. With e[n]
the divider edge minus the reference edge at edge n and z = exp(j·2π·f·T):

```
P(z) = Icp·Rp·Kvp / f0 · Σ h_j·z^-j
I(z) = Ki/2^11 · Δf_cell · Kbb · T/f0 · M(z) · z^-2 / (1 - z^-1)
L(z) = (P + I) / (z - 1)
```

The pump's charge lands on vp at the reference edge and decays with the
ripple pole. The ring follows vp through the measured Kvp step response g(t),
taken piecewise linear through the measured shares from zero at the step and
settled after the last time, so a first share below zero is a wrong-way
start. h_j is the share of the kick's ring cycles in the j-th period after
its edge,

```
c(t) = ∫ g'(v)·(1 - exp(-(t - v)/τr)) dv,   h_j = c((j+1)·T) - c(j·T)
```

and it falls by a = exp(-2π·f_ripple·T) a period once g has settled. The
BBPD is linearised by its describing function Kbb = √(2/π)/σe for a Gaussian
timing error of rms σe. Its decision at edge n moves the word at edge n + 1
and the DAC at edge n + 2, which is the z^-2. The DAC holds each code for a
period and the tail pole filters it, so a held code becomes the period's mean
frequency through

```
M(z) = ((1 - c) + (c - b)·z^-1) / (1 - b·z^-1),   b = exp(-2π·f_rc·T),  c = (1 - b)/(2π·f_rc·T)
```

The bandwidth is the highest -3 dB crossing of L/(1 + L) below fref/2, and
the margin is taken at the highest unity crossing of L. A continuous loop
with a half-period delay and the full ripple pole counts the ripple's lag
twice and reads about 0.25 MHz more bandwidth and 2° less margin on the tt
figures, so it is not kept. σe is the rms timing error at the detector from
every analog source through 1/(1 + L) up to 50 MHz, added as power to the
cycle loop's own rms error in tracking. It sets Kbb, which moves the loop, so
the two are iterated to agreement. On the example σe is 5.2 to 5.7 ps and the
integral zero sits near 0.5 MHz.

The trim sets Icp·Rp·Kvp = 2π·F·N with F = 3.48 MHz (trim.TARGET_HZ), which
places the sampled loop's -3 dB point at 4.0 MHz at tt and N = 32 on the
schematic figures listed below, with Ki = 5 from the model's own choice at
5.9 MHz a cell and σe = 5.2 ps from the example's noise densities. The shared
integer numerator is round(32·2π·F·2·2000/fref) = 27988.

| figure | value |
|---|---|
| Kvp, settled | 0.56 GHz/V |
| Kvp step shares at 1, 3, 5, 20 ns | 0.48, 0.82, 0.88, 1.0 |
| Rp | 4.94 kΩ |
| ripple pole | 39 MHz |
| cell step | 5.9 MHz |
| tail pole | 1.46 MHz |

On these figures the sampled loop gives 4.00 MHz and 80.5°, the same loop
with Kvp settled at once 3.83 MHz and 82.5°, and the continuous form
4.25 MHz and 78.2°. F moves from 3.53 to 3.45 MHz as σe goes from 4 to 7 ps.

The trim follows the logic. The pump is forced on at code 1 up and then down,
so vp sits at Vcm ± Icp(1)·Rp (about ±0.12 V, inside the range where the
ring's frequency follows vp along its slope at Vcm), and the counts are floor(f/N·2000/fref) with
each channel's own Kvp. The shared integer formula turns their difference
into the pump code, and the bandwidth is judged at the Icp measured at that
code, linear between the measured codes. The band search counts divided
cycles, so its target count is 2000 at both channels.

## 4. Cycle loop and its cases

The cycle loop takes one step a reference period and carries the same pieces
as the sampled loop. The pump's kick of each edge is spread over the
following periods by the shares h_j, the BBPD decides against its own zero
(the calibrated code with the smallest offset from the PFD's zero), the logic
acts on the decision one period later, the EFM3 runs bit for bit, and the
tail pole filters each held code exactly. With the BBPD replaced by its
describing-function gain and the DAC taking the word, a small sinusoidal
phase modulation of the reference at 0.5, 2, 4 and 8 MHz gives the divider's
transfer of the sampled loop to within 1e-9 (tests/test_linear_loop.py, with
a 3% limit). Every measured figure of the cycle loop (LoopParameters) is
given by its caller and none has a default. Its cases are listed below.

| case | start | judged by |
|---|---|---|
| lock | the channel's own band at code 15, preset word, five phase errors from -0.45 to 0.45 of a period | 10-cycle mean within 50 ppm to the end of a 400 µs run; phase lock |
| landing | ring half a band step off at code 15, either way, predicted closure word, five phase errors | phase lock from closure within 5 µs (row lock_phase) |
| tracking gain | locked, word settling at fractions 0.37, 0.5 and 3 LSB | peak 20-cycle mean frequency error with the DAC taking the word |
| temperature ramp | locked at code 15, ring drifting by drift_ppm_per_k over 60 K in 1 ms, both ways, with the logic's band moves | every 20-cycle mean within 25 ps but for each move's re-lock, re-lock within 5 µs, word never at a limit |
| trim at one extreme, judged at the other | two characterisations | bandwidth with the code trimmed at one and the figures of the other |
| cold start | power-up, ring reference settling with one time constant to 0.1% at bias_settle_s | band and pump code equal to the settled ones, time to phase lock |

Each channel runs with its own Kvp, cell step and band. The tracking gain is
judged with the DAC taking the word, because with the EFM3 in, the 20-cycle
mean reads 15 to 24 ppm at 10 MHz per cell for Ki = 1 to 3 at N = 32.
The bang-bang limit cycle alone grows by about 4.4 ppm a LSB at 10 MHz per
cell, so Ki = 3 gives 13.2 ppm and Ki = 4 passes 50/3 ppm. At 5.9 MHz a cell
Ki = 5 holds 15.2 ppm.

The ramp is far faster than a die heats, so that the integral path's slew is
tested. The ramp re-centres as the logic does: at the end of each 2000-cycle
window a code above 25 moves a band up and one below 5 a band down, the ring
steps by the characterised band step at the channel's band, and the word
moves by the band step that the logic predicts from its counts
(cycle_loop.Recentring). Each move's re-lock, to phase lock and 50 ppm, is
timed and left out of the ramp's peaks. The crossing case needs characterisations at both temperature
extremes of one process corner, so it runs only when the report is given two
files (cases.trim_crossing), and it keeps the first file's σe. Without the bias
wait the cold start lands on band 24 instead of 20 at N = 32, so the wait is
needed.

## 5. Word split and quantization

The quantization jitter is taken from bit-true runs of 2^16 cycles at a held
accumulator fraction with the LSB dither on. The output's departure from its
mean passes through the DAC's hold, the cell step, the RC pole, the ring's
integration and 1/(1 + L) of the trimmed loop, and is integrated from 10 kHz
to 50 MHz. The sweep holds an even grid of 64 fractions and the fractions up
to 64 LSB either side of the zero and the half of each stage's slice, 176 in
all, and the worst is kept.

A first-order stage with a near-constant input makes idle tones that the LSB
dither cannot whiten ("Hardware Reduction in Digital Delta-Sigma Modulators
via Bus-Splitting and Error Masking, Part II: Non-Constant Input", Section
IV.C). With its 9-bit slice 6 or 7 LSB from zero, the stage carries every 70
or so cycles, a tone near 1.4 MHz where the path to output phase peaks. The
linear shapes of (11) to (13) keep 1-1-9 masked, but the bit-true sweep does
not. The split is therefore chosen again by the masking criterion at the worst
fraction through both trimmed loops of the example, in order of the hardware
estimate (68). The results are shown below (N = 28, worst fraction of each
split).

| split | hardware (68) numerator | 1st order | 2nd order | 3rd order | total | worst ratio of a lower stage to the 3rd | masked |
|---|---|---|---|---|---|---|---|
| 1-1-9 | 404 | 0.89 ps | 0.34 ps | 0.74 ps | 1.21 ps | 1.23 (fraction 6) | no |
| 1-2-8 | 422 | 0.45 ps | 0.26 ps | 0.74 ps | 0.90 ps | 0.61 (fraction 1020) | yes |
| 1-3-7 | 440 | 0.21 ps | 0.34 ps | 0.74 ps | 0.85 ps | 0.53 | yes |

The split is 1-2-8, and the RTL's parameters must follow it
(MSB_BITS = 1, ISB_BITS = 2, LSB_BITS = 8). The model bench prints
split_masked and masking_ratio at each corner, because the choice depends on
the loop's shape. A lock holds the word within a few Ki of one value, and the
BBPD's steps are left out of the sweep, so the held fraction is the harder
case.

## 6. Noise by source

Each source is taken to output phase through its own transfer, with L of the
sampled loop. The one-sided densities of the characterisation are
interpolated log-log on its grid and held flat past its ends. The sources are
listed below.

| source | free-running phase density | to the output |
|---|---|---|
| ring, thermal | 4·Γrms²·S_white / (qmax²·ω²), S_white the stage density at the top of the grid | 1/(1 + L) |
| ring, flicker | 4·Γdc²·(S_i - S_white) / (qmax²·ω²) | 1/(1 + L) |
| each tail line (tail_nd, tail_gm) | f0²·S²·(i_n/I)² / f², S the ring's sensitivity to that line at the channel's band | 1/(1 + L) |
| each source group at vp (vp_pump, vp_rp, vp_vcm, vp_vref, vp_gm on the example) | Kvp²·\|K(f)\|²·S_v / f², S_v of v(vp, vref) at full duty | 1/(1 + L) |
| reference, refbuf, PFD | (2π·f0)²·S_t | L/(1 + L) |
| BBPD decisions | white error of 1 - 2/π a decision, through the accumulator, DAC and tail pole | 1/(1 + L), plus the cycle loop's own limit cycle as power |
| EFM3 quantization | bit-true, section 5 | 1/(1 + L) |

The ring terms are Hajimiri and Lee's result summed over the four stages.
The characterisation refers every device of stage 0 (both halves of its pair,
both loads, the clamps, the followers and their sinks, and the stage's own
tail sinks and source) into node p0 as one current noise S_i, and Γ is the ISF
of that node per unit of qmax, its charge swing. Each stage is therefore
counted once, and not once a node:

```
S_φ(f) = 4·Γrms²·S_white / (qmax²·(2π·f)²) + 4·Γdc²·(S_i(f) - S_white) / (qmax²·(2π·f)²)
L(f)   = S_φ(f) / 2
```

A test checks the thermal term against a random walk of charge kicks, one
source a stage, through an ISF of known rms. K(f) is the frequency response
of the Kvp step response, one at low frequency. The vp densities already
hold the ripple pole, because they are of the node itself, and Rp's own
noise is one of the groups.

The shared tail current noise is split by the line through which it reaches
the ring's tails, because the ring's frequency follows each line by its own
amount. The nd line carries the bias, the DAC at its code, the sum mirror and
its filter, and moves the follower sinks with the pair. The Gm's lines (ngt
and gb) carry the Gm and its mirrors, and move the pair's tail alone. Each
line's relative current noise is weighted by S = (I/f)·df/dI, which the
characterisation measures at its corner, not by an exponent of one. ΔI/I is
the change of stage 0's load drop (I·R) over a DC sweep of the tail noise
deck after its noise, from code 15 to 19 for the nd line and from half a step
below Vcm to half a step above it for the Gm's. Δf/f comes from the tuning run at each channel's
band, the four-cell step for the nd line and the settled Kvp over the 0.1 V
step for the Gm's. The model bench prints both as tail_current_step_nd_pct,
tail_current_step_gm_pct and tail_sensitivity_<line>_<N>.

The figures below come from the model bench on the schematic at commit
9ac6b92 (runs noise_tt, noise_ss and noise_ff), which read the steps by
separate operating points. The DC sweep of commit a944e1f gave the same
figures at tt (run noise_tt2). The jitter terms are those of
the worse channel, N = 28 at every corner, and like every jitter figure here
they are estimates from simulated sensitivities and device noise.

| corner | ΔI/I, 4 cells | ΔI/I, 0.1 V at vp | S nd, N = 28 and 32 | S Gm, N = 28 and 32 | jitter_tail_nd_ps | jitter_tail_gm_ps | jitter_ps |
|---|---|---|---|---|---|---|---|
| tt | 0.90% | 5.67% | 0.79, 0.82 | 0.33, 0.32 | 2.35 | 0.37 | 3.27 |
| ss | 0.88% | 5.40% | 0.84, 0.87 | 0.37, 0.38 | 2.70 | 0.49 | 3.78 |
| ff | 0.98% | 6.27% | 0.73, 0.75 | 0.45, 0.31 | 2.06 | 0.45 | 3.18 |

free_running_dbc_1mhz is L(1 MHz) of the ring and tail terms at 3.2 GHz
without the loop, and fom_dbc adds 10·log(ring_power_w/1 mW) and takes
20·log(f0/1 MHz).

The jitter of each source is √(∫S df)/(2π·f0) over 10 kHz to 50 MHz, and the
total adds them as powers. Each is printed as jitter_<source>_ps. On the
example at N = 28 the tail's nd line gives 3.40 ps, the ring's thermal noise
3.36 ps, the BBPD 2.36 ps, the EFM3 0.92 ps, the reference 0.65 ps, the pump
0.57 ps, the tail's Gm lines 0.48 ps, Vcm and vref 0.29 ps each, Rp 0.26 ps,
the Gm at vp 0.23 ps and the ring's flicker 0.15 ps. The figure
doc/figures/phase_noise_by_source.png is drawn by `python3 -m arnica.plots
FILE.json OUT.png` (model/arnica/plots.py) from the example as it stood before
the tail was split by line, and the same command draws it from a bench
characterisation.

## 7. Published figures

The equations of Sections IV and V give 7-7-6 (zeroth-order dither) and 11-9
(first-order dither) for a 20-bit word, and ENOB losses of 0.39 (10-6) and
0.27 (5-6-5) at OSR 128. A search over 1-3 splits returns 10-6. The nested
search returns 5-5-6, whose loss of 0.498 also meets (69) and whose estimate
(68) is 2% below that of the published 5-6-5. With a 2^20-point Hann window
the second- and third-order errors of a bit-true 7-7-6 modulator follow (12)
and (13) within 25% in every octave from fs/8192 to fs/4. The output floor is
the third-order shape plus a dither of 1/4 LSB², the variance of a 1-bit
sequence, rather than the 1/12 LSB² of (14).

The first-order error reads about half of (11) at low frequency, and the model
is the cause, not a one- or two-sided convention. The same periodogram reads
(12) and (13) within 25%, and its residue holds exactly the uniform variance
64²/12 of (9). That residue is not white, because the constant slice (25 plus
the dither bit) walks it round its range and moves power from low frequency
into tones near 25.5/64 of fs. Its density at low frequency is about 0.54 of
its variance. A white slice input restores (11), and other constant slices
read between 0.07 and 0.6 of it, which no fixed factor would do.

## 8. Co-simulation

loop_cosim wraps the integral path for ngspice d_cosim with one input and one
output vector. The Icarus shim maps the first pin of each bracket to the MSB,
so the instance lists the pins from the top bit down.

```
.model logic d_cosim simulation="ivlng" sim_args=["/abs/path/loop_cosim.vvp"]
alogic [rstn early clk] [c31 c30 ... c1] logic
```

The image is built with `iverilog -g2012 -o build/logic/loop_cosim.vvp rtl/*.sv`
and the path is given with its extension. An input that is unknown (an
adc_bridge between its thresholds) reads as low.

## 9. Tests

`python3 -m pytest model -q` from the repository root runs every test in
about a minute and a half. It needs iverilog, vvp and ngspice on the path and
fails when one is missing. The stimulus under tests/cases is written by
model/tests/make_efm_cases.py, and the example characterisation by
model/tests/make_model_case.py.

| file | checks |
|---|---|
| test_blocks.py | characterisation loading, channel look-ups, missing, garbled, non-finite and misshapen fields |
| test_trim.py | shared integer formula, its numerator in rtl/trim.sv, quantised counts, gain target, a doubled Kvp |
| test_linear_loop.py | sampled-loop known answers, kick shares, Kvp step response, tail pole, integral zero, the cycle loop's own transfer within 3% |
| test_noise.py | each source by hand, vp groups, tail lines at a known sensitivity, four stages, the ISF formula against a random walk, free-running figures, loop transfers |
| test_quantization.py | white-sequence known answer, fraction sweep, worst pick, idle tones of 1-1-9 |
| test_cases.py | Ki choice, lock, the worst landing with and without the prediction, temperature ramp with band moves, trim crossing, cold start |
| test_preset.py | closure word and band step known answers both ways, probe side and clipping, rounding, failures, band moves and the window |
| test_report.py | figure order, rows on the example, channel of least margin, crossing both ways, CPU time, the command's failures |
| test_efm_bit_true.py | rtl/efm.sv against the model on recorded Icarus sequences, five splits |
| test_integral_path.py | loop_cosim lines against the model in Icarus and under ngspice d_cosim, saturation |
| test_design_equations.py | splits 7-7-6 and 11-9, ENOB losses 0.39 and 0.27, hardware estimates |
| test_spectra.py | periodogram known answers, PSDs against the linear shapes, the first-order deficit |
| test_masking.py | linear-shape masking of the word split |
| test_cycle_loop.py | cycle loop known answers, ripple pole, slow Kvp, required parameters, lock and phase-lock measures |
