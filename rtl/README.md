# arnica-spine control logic

## 1. Design

The logic runs on the buffered 100 MHz reference. After reset it waits 16,000
reference cycles (160 µs) for the filtered ring reference, which settles to
0.1% in 129 µs at tt and 157 µs at ss. It then searches the band, trims the
proportional gain, closes the loop, calibrates the BBPD delay trim in lock and
raises lock. A calibration that fails ends in a status code with lol set.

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
| trim | 2 | pump forced up, then down, at code 3 with the integral path frozen; code + 1 = (27988·4 + 16·dc)/(32·dc), for Icp·Rp·Kvp = 2π·3.48 MHz·N | two windows; dc ≤ 0 gives status 3 |
| closure | 3 | loop closed at Ki | the count within tolerance for the set number of windows and the word moved by less than half a cell in the last window |
| calibration | 4 | pump code alternated between the trim code and half of it, BBPD code stepped until the word's mean stops moving | the shift changes sign (the smaller one is kept), or the code range ends (status 9) |
| lock | 5 | lock raised, loss of lock watched | loss (statuses 6 to 8, then a new search) |
| re-centring | 6 | one band towards the tail code's side, word back to the preset, Ki shifted up by the gear for 2048 cycles | back to closure |
| failed | 7 | pump off, lol raised | a restart command |

Both force_up and force_dn high turn both pump outputs off in the PFD, because
each force blocks the other side's output, so vp rests at Vcm while the loop is
open. The BBPD calibration
relies on the static charge that a zero offset leaves: with the two pump codes
the accumulator must supply a different share of the frequency, unless the
BBPD's zero sits on the PFD's. A higher BBPD code moves its zero earlier.

A restart command during the bias wait is ignored. Re-centring is watched from closure on. A tail code above 22 moves one band up,
a code below 8 one band down, and a move past band 0 or 31 fails with status 4.
The code is judged only at the end of a window whose count arrived, because a
stopped divider runs the accumulator off at Ki a cycle and must read as loss of
lock.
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
| 4 | gear shift | [2:0], re-centring gain Ki·2^shift | 3 | 0 to 4 |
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

## 4. Verification

The logic bench (benches/logic.py) drives arnica_logic in Icarus through cocotb
and closes it around the plant of model/arnica/plant.py once a reference cycle.
A small testbench top (rtl_tb/logic_bench_top.sv) makes the reference and
generates the divider clock from a half period that the plant sets each cycle.
Every cycle the DAC lines and the accumulator word are compared bit for bit
with the model. The plant figures of each corner are in
tests/cases/logic_plant_<corner>.json, with the run behind each figure.

The cases and their results are listed below, from the run of `signoff sim
signoff/arnica.toml logic` at the reset Ki of 6 (all passed, 685,471 reference
cycles, 60 CPU seconds).

| case | plant | result |
|---|---|---|
| reset | tt | no unknown output bit after reset, at power-up and after an asynchronous reset mid-run |
| lock_tt_28, lock_tt_32 | tt | lock at bands 14 and 23, trim codes 26 and 29, BBPD code 10 (1.5 ps) |
| lock_ss_28 | ss | lock at band 25, trim code 27 |
| lock_ss_32 | ss | channel above the top band (3.17 GHz): status 4 and lol, as expected |
| lock_ff_28 | ff | channel below the lowest band (2.86 GHz): status 4 and lol, as expected |
| lock_ff_32 | ff | lock at band 8, trim code 27 |
| recentre | tt, N = 32 | preset two bands below the nearest, one re-centring, lock at band 22 |
| drift | tt, N = 32 | ring slowed by 3 kHz a cycle in lock, one re-centring at -59 MHz, lock at band 24 without lol |
| bbpd_early | tt, N = 28, BBPD zero 30 ps earlier | calibration steps down from code 8 to 6 (0.3 ps) |
| slow_ring | tt at 0.8 of its frequency, N = 32 | status 4 and lol |
| no_divider | tt | status 2 and lol after the first window's timeout |
| divider_stops | tt, N = 28 | lol and status 8 1814 cycles after the stop, status 2 on the new search, lock again after a restart |
| garbled_writes | tt, N = 32 | five refused writes read back unchanged, refused bit set and cleared, lock held |

The trim codes lie one or two below the code nearest the Icp·Rp·Kvp target at
every corner, giving 0.95 to 0.98 of the target, because the formula takes Icp as
proportional to code + 1 from code 3 while the pump's measured current bends
below that line at high codes.
