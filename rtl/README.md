# arnica-spine control logic

## 1. Design

The logic runs on the buffered 100 MHz reference. After reset it waits 16,000
reference cycles (160 µs) for the filtered ring reference, which settles to
0.1% in 129 µs at tt and 157 µs at ss. It then searches the band, predicts
the tail code that the loop will close at, trims the proportional gain at that
code, closes the loop, calibrates the BBPD delay trim in lock and raises lock.
A calibration that fails ends in a status code with lol set.

The band search leaves the ring up to half a band step (about 5 to 7 cells)
from the channel at the preset code, and the integral path at Ki = 6 moves a
cell in 3.4 µs, so closing at the preset code took 5 to 20 µs to phase lock.
The prediction counts once more with the tail moved 8 cells towards the
channel (to the code limit of 3 or 27 at most). With the kept band's count c0
at the preset code p, the probe's count c1 at code p + d and the target count
T, the closure word is

```
word = 2048·p + round(2048·|d|·|T - c0| / |c1 - c0|)·sign(d)
```

held within codes 3 to 27. The band search's last pair gives the kept band's
count and its neighbour's, so one window suffices. With a band preset, or
when band 31 wins outright, the kept band and its neighbour are counted as
well. The neighbour's count gives the band step in words, 2048·|d|·|cn - c0| /
|c1 - c0|, which the re-centring takes off the word after a band move. A
probe or neighbour that moves no count, or moves it the wrong way, ends in
status 10.

Every measurement counts divider cycles over a window of 2000 reference cycles
in the div domain and brings the held count to the reference domain by a
request and acknowledge through two-flop synchronisers. The divided clock runs
at the reference frequency in lock, so the target count is 2000 at both
channels (N·2000 ring cycles) and one count is N·50 kHz of ring frequency. A
count that is not acknowledged within 64 reference cycles of the window's end
reads as zero and flags a timeout. The acknowledge takes a few divider cycles
at the lowest band, and a wait of a second window let the accumulator reach
a tail limit first at Ki = 6 when the divider stopped.

The steps of the sequence are listed below.

| state | code | action | leaves when |
|---|---|---|---|
| bias wait | 0 | pump off (both forces high), tail at the preset code | 16,000 cycles |
| band search | 1 | binary search of 32 bands at the preset tail code, then the two last candidates compared and the nearer kept | six windows, or a timeout (status 2) |
| prediction | 8 | probe count at the kept band with the tail 8 cells towards the channel, closure word and band step from the counts | one window (three with a band preset), or status 2 or 10 |
| trim | 2 | pump forced up, then down, at code 1 with the integral path frozen at the predicted word; code + 1 = (27988·2 + 16·dc)/(32·dc), for Icp·Rp·Kvp = 2π·3.48 MHz·N | two windows; dc ≤ 0 gives status 3 |
| closure | 3 | loop closed at Ki from the predicted word | the count within tolerance for the set number of windows and the word moved by less than half a cell in the last window |
| calibration | 4 | pump code alternated between the trim code and half of it, BBPD code stepped until the word's mean stops moving | the shift changes sign (the smaller one is kept), or the code range ends (status 9) |
| lock | 5 | lock raised, loss of lock watched | loss (statuses 6 to 8, then a new search) |
| re-centring | 6 | one band towards the tail code's side, word less the band step (a band up) or plus it (a band down), Ki shifted up by the gear for 2048 cycles | back to closure; a fourth move without lock in between gives status 11 |
| failed | 7 | pump off, lol raised | a restart command |

Both force_up and force_dn high turn both pump outputs off in the PFD, because
each force blocks the other side's output, so vp rests at Vcm while the loop is
open. The BBPD calibration
relies on the static charge that a zero offset leaves: with the two pump codes
the accumulator must supply a different share of the frequency, unless the
BBPD's zero sits on the PFD's. A higher BBPD code moves its zero earlier.

A restart command during the bias wait is ignored. Re-centring is watched
from closure on. A tail code above 25 moves one band up, a code below 5 one
band down, and a move past band 0 or 31 fails with status 4. The window of
codes 5 to 25 spans 21 cells, so a move of the widest band step that the
overlap row allows (24·0.8 = 19.2 cells) lands inside it with room for the
prediction's error, and the codes that leave it (4 and 26) lie short of the
accumulator's limits. Three moves are allowed without a lock in between, and
a fourth ends in status 11, so a channel in a gap between two bands cannot
move back and forth forever. The code is judged only at the end of a window
whose count arrived, because a stopped divider runs the accumulator off at Ki
a cycle and must read as loss of lock. The gear is off at reset, because the
predicted word already lands within a fraction of a cell and a higher gain
only widens the bang-bang limit cycle (about 150 ppm in the model's
temperature ramp at a shift of 3).

The lock flag rises 15,245 to 21,391 reference cycles (152 to 214 µs) after
closure in the logic bench's lock cases, while phase lock comes 20 to 100
cycles after closure there. The flag waits for three count windows within
tolerance (60 µs) and for the BBPD calibration, which steps the delay code a
few windows at a time.
Loss of lock is raised when the word stays at a limit for 256 cycles, the count
leaves its tolerance, or a count times out.

## 2. Ports

The ports of arnica_logic are listed below.

| port | direction | meaning |
|---|---|---|
| ref_clk | in | buffered reference, 100 MHz |
| div_clk | in | divided ring clock from div78 |
| rst_n | in | asynchronous reset, released through a synchroniser in each clock domain |
| early | in | BBPD decision, resolved after the reference edge |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register write port, sampled on ref_clk |
| reg_rdata[7:0] | out | read-back of the addressed register |
| lock, lol | out | lock and loss-of-lock flags |
| band[4:0] | out | band-bank code |
| icp_code[4:0] | out | pump current code, Icp = (code + 1)·12.5 µA |
| bbpd_code[3:0] | out | BBPD delay trim |
| force_up, force_dn | out | pump forced on |
| sel8 | out | N = 32 when high, else N = 28 |
| lines[30:0] | out | thermometer lines of the tail DAC |

## 3. Registers

The registers are listed below. A write to an unknown or read-only address, or
of a value outside the accepted range, is refused, leaves the register
unchanged and sets the sticky refused bit of the status register. A write in
the first two reference cycles after rst_n rises is dropped by the reset
synchroniser.

| address | name | bits | reset | accepted |
|---|---|---|---|---|
| 0 | control | [0] sel8, [2:1] dither mode (0 off, 1 zeroth, 2 first order), [3] band from preset, [4] Icp from override | 0x02 | bits 7:5 zero, dither mode 0 to 2 |
| 1 | band preset | [4:0] | 16 | 0 to 31 |
| 2 | tail preset | [4:0] | 15 | 8 to 22 |
| 3 | Ki | [7:0] | 6 | 1 to 32 |
| 4 | gear shift | [2:0], re-centring gain Ki·2^shift | 0 | 0 to 4 |
| 5 | Icp override | [4:0] | 15 | 0 to 31 |
| 6 | lock windows | [3:0] | 3 | 1 to 15 |
| 7 | lock tolerance | [3:0], counts | 1 | 1 to 15 |
| 8 | BBPD start code | [3:0] | 8 | 0 to 15 |
| 9 | command | write 0x01 to restart from the band search | | 0x01 only |
| 10 | band | read only | | |
| 11 | Icp code | read only | | |
| 12 | BBPD code | read only | | |
| 13 | state | read only, [3:0] as in Section 1 | | |
| 14 | status | [3:0] status code, [4] refused write, [5] lock, [6] lol; write 0x10 to clear the refused bit | 0 | 0x10 only |

The status codes are listed below.

| code | meaning |
|---|---|
| 0 | calibrating |
| 1 | locked |
| 2 | no divider count during a calibration |
| 3 | trim found no positive count difference |
| 4 | the channel needs a band beyond 0 or 31 |
| 5 | no lock within 32 windows of closure |
| 6 | lost lock: accumulator at a limit |
| 7 | lost lock: count outside its tolerance |
| 8 | lost lock: no divider count |
| 9 | BBPD trim at the end of its range |
| 10 | the tail probe or the neighbour band moved no count, or the wrong way |
| 11 | four band moves without a lock in between |

## 4. Verification

The logic bench (benches/logic.py) drives arnica_logic in Icarus through cocotb
and closes it around the plant of model/arnica/plant.py once a reference cycle.
A small testbench top (rtl_tb/logic_bench_top.sv) makes the reference and
generates the divider clock from a half period that the plant sets each cycle.
Every cycle the DAC lines and the accumulator word are compared bit for bit
with the model, and every predicted closure word and band step with
model/arnica/preset.py on the logic's own counts. The plant figures of each
corner are in tests/cases/logic_plant_<corner>.json, written by
model/tests/make_plant_cases.py from the model bench's characterisation at
that corner (schematic, clean-clone CI run of commit 879d5af), with Kvp at each
channel's band.

A predicted code must lie within 0.75 cell of the code at which the plant's
ring meets the channel, and phase lock (the model's measure, a 20-cycle mean
within 25 ps with both decisions) must follow closure within 500 reference
cycles (5 µs). The cases and their results are listed below, from the logic
bench in the clean-clone CI run of commit 7e911e0 at the reset Ki of 6 (all
passed, 996,472 reference cycles, 119 CPU seconds).

| case | plant | result |
|---|---|---|
| reset | tt | no unknown output bit after reset, at power-up and after an asynchronous reset mid-run |
| lock_tt_28, lock_tt_32 | tt | lock at bands 16 and 23, predicted codes 12.24 and 12.07 against 12.23 and 12.05 needed, phase lock 29 and 97 cycles after closure |
| lock_ss_28, lock_ss_32 | ss | lock at bands 24 and 30, codes 15.28 and 13.19 against 15.29 and 13.19, phase lock 141 and 29 cycles after closure |
| lock_ff_28, lock_ff_32 | ff | lock at bands 5 and 12, codes 14.43 and 17.67 against 14.41 and 17.69, phase lock 22 and 29 cycles after closure |
| landing_tt_32 | tt, ring 5.59 cells slow at code 15 of its band (just under half the band step) | code 20.52 against 20.59, phase lock 32 cycles after closure, no band move |
| landing_ff_28 | ff, ring 5.35 cells fast at code 15 | code 9.57 against 9.65, phase lock 28 cycles after closure, no band move |
| band_gap | tt, N = 32, bands 23 and 24 19 cells apart, preset band 23 where the channel needs code 26.2 | one move up, code 7.16 loaded against 7.2 needed, lock at band 24 |
| band_gap_wide | tt, N = 32, bands 24 cells apart, channel at code 27.5 of the lower band | three moves, then status 11 and lol |
| recentre | tt, N = 32 | preset two bands below the nearest, one move, lock at band 22, code 23 |
| drift | tt, N = 32 | ring slowed by 3 kHz a cycle in lock, one move at -83.5 MHz, lock at band 24 without lol |
| bbpd_early | tt, N = 28, BBPD zero 30 ps earlier | calibration steps down from code 8 to 7 (-3.4 ps) |
| slow_ring | tt at 0.8 of its frequency, N = 32 | status 4 and lol |
| dead_tail | tt, every code at the same frequency | status 10 and lol after the probe count |
| no_divider | tt | status 2 and lol after the first window's timeout |
| divider_stops | tt, N = 28 | lol and status 8 1814 cycles after the stop, status 2 on the new search, lock again after a restart |
| garbled_writes | tt, N = 32 | five refused writes read back unchanged, refused bit set and cleared, lock held |

The trim codes lie at the code nearest the Icp·Rp·Kvp target, or one below it
(tt, N = 32, and ss, N = 28), giving 0.97 to 1.02 of the target at every
corner and channel, because the formula takes Icp as proportional to code + 1
from code 1 while the pump's measured current bends below that line at high
codes.
