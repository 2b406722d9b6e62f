div bench: CML divide-by-four and divide-by-seven-or-eight chain
* ==============================================================================
* div.sp                   divider chain ratio, range, duty, delay and power
* ==============================================================================

.param fin      = 3.2e9
.param sel      = 1
.param edge     = 25p
.param swing    = 0.4
.param period   = {1/fin}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The phase detector loads have their own source so that div.power_mw holds
* the chain alone.
VDDA   vdda  0 {vdd}
VDDL   vddl  0 {vddl}
VDDQ   vddq  0 {vddl}
VSEL   sel8  0 {sel*vddl}

* ------------------------------------------------------------------------------
* Chain stimulus, CML levels through 50 ohm
* ------------------------------------------------------------------------------
VCP    srcp  0 pulse({vdd-swing} {vdd} 0 {edge} {edge} {period/2-edge} {period})
VCN    srcn  0 pulse({vdd} {vdd-swing} 0 {edge} {edge} {period/2-edge} {period})
RCP    srcp  inp 50
RCN    srcn  inn 50

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
* Bias currents come from bench sources until the bias block is placed here.
IB1    vdda  ib1 100u
IB2    vdda  ib2 100u
IB3    vdda  ib3 100u
XD1    inp   inn   h1p   h1n   ib1   vdda  0 cml_div2
XD2    h1p   h1n   q1p   q1n   ib2   vdda  0 cml_div2
XC     q1p   q1n   ck    ib3   vdda  vddl  0 cml2cmos
XN     ck    sel8  div   vddl  0 div78

* Phase detector loads: the two PFD flip-flop clock pins and the BBPD's div
* input (about 10 fF). The pfd and bbpd cells themselves made the operating
* point fail at tt.
XPU    pu    pun   div   gnd1  vddq  vddq  0 sg13g2_dfrbp_1
XPD    pd    pdn   div   gnd1  vddq  vddq  0 sg13g2_dfrbp_1
VGND1  gnd1  0 0
CBB    div   0 10f

.control
set num_threads=1
option method=trap

* range points, made before the first run so that they sit in the const plot
* and every later run sees them
compose range_ghz values 2.2 2.8 3.2 3.6 4.0
let range_pass = range_ghz*0

* The counter has no reset, so its first edge after the operating point can
* come anywhere within one output period and may end a short count. Edges are
* therefore read from 1.5 ns on, and three of them fit in 33.2 ns from any
* starting count. Stop times stay off the source's period grid.

* ==============================================================================
* Divide by 8 at 3.2 GHz
* ==============================================================================
let fin = 3.2e9
let per = 1/fin
let tmax = min(per/50, 3e-12)
tran $&tmax 33.2n 0 $&tmax

let t1 = -1
let t2 = -1
let t3 = -1
let half = mean(v(vddl))/2
meas tran t1 when v(div)=$&half rise=1 td=1.5n
meas tran t2 when v(div)=$&half rise=2 td=1.5n
meas tran t3 when v(div)=$&half rise=3 td=1.5n
if t1 < 0 or t2 <= t1 or t3 <= t2
  echo "div: divide-by-8 run gave fewer than three output edges"
  quit 1
end
let ra = (t2-t1)*fin
let rb = (t3-t2)*fin
let ratio8 = ra
if abs(rb-32) > abs(ra-32)
  let ratio8 = rb
end
echo "ratio_8 = $&ratio8"

* duty of the converter output, one ck cycle before the last div edge
let ckper = 4*per
let tdc = t3 - 2*ckper
let c1 = -1
let c2 = -1
let c3 = -1
meas tran c1 when v(ck)=$&half rise=1 td=$&tdc
meas tran c2 when v(ck)=$&half fall=1 td=$&c1
meas tran c3 when v(ck)=$&half rise=1 td=$&c2
if c1 < 0 or c2 <= c1 or c3 <= c2
  echo "div: no converter edges for the duty cycle"
  quit 1
end
let duty = 100*(c2-c1)/(c3-c1)
echo "duty_pct = $&duty"

* delay, summed stage by stage back from the last div edge; each search window
* is one crossing interval of that stage's input
let tck = -1
let tq = -1
let th = -1
let tin = -1
let w4 = t3 - ckper
meas tran tck when v(ck)=$&half rise=1 td=$&w4
let w3 = tck - ckper
meas tran tq when v(q1p)=v(q1n) rise=1 td=$&w3
let w2 = tq - per
meas tran th when v(h1p)=v(h1n) cross=1 td=$&w2
let w1 = th - per/2
meas tran tin when v(inp)=v(inn) cross=1 td=$&w1
if tck < w4 or tq < w3 or th < w2 or tin < w1 or tck > t3 or tq > tck or th > tq or tin > th
  echo "div: delay edges out of order"
  quit 1
end
let delay = 1e12*(t3-tin)
echo "delay_ps = $&delay"

* chain power over two whole output cycles
let ia = 0
let il = 0
meas tran ia avg i(VDDA) from=$&t1 to=$&t3
meas tran il avg i(VDDL) from=$&t1 to=$&t3
let power = -1e3*(ia*mean(v(vdda)) + il*mean(v(vddl)))
if power <= 0
  echo "div: no chain supply current"
  quit 1
end
echo "power_mw = $&power"

* Range point at 3.2 GHz. A point passes when 16 input cycles give exactly 8
* cycles at the first stage's output with at least 150 mV of differential
* swing. The same lines follow each run of the range below.
let cyc = per
let n = length(time)
let d = v(h1p) - v(h1n)
let up = d gt 0
let win = (time ge 8*cyc) * (time lt 24*cyc)
let rises = up[1,n-1] * (1 - up[0,n-2]) * win[1,n-1]
let count = mean(rises)*(n-1)
let dw = d * win
let ok = (abs(count-8) lt 0.5) * (vecmax(dw) gt 0.15) * (vecmin(dw) lt -0.15)
let range_pass[2] = ok
echo "range point 3.2 GHz, $&count output cycles, pass $&ok"

* ==============================================================================
* Divide by 7 at 2.8 GHz
* ==============================================================================
alterparam fin = 2.8e9
alterparam sel = 0
reset
let fin = 2.8e9
let per = 1/fin
let tmax = min(per/50, 3e-12)
tran $&tmax 33.2n 0 $&tmax

let half = mean(v(vddl))/2
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when v(div)=$&half rise=1 td=1.5n
meas tran t2 when v(div)=$&half rise=2 td=1.5n
meas tran t3 when v(div)=$&half rise=3 td=1.5n
if t1 < 0 or t2 <= t1 or t3 <= t2
  echo "div: divide-by-7 run gave fewer than three output edges"
  quit 1
end
let ra = (t2-t1)*fin
let rb = (t3-t2)*fin
let ratio7 = ra
if abs(rb-28) > abs(ra-28)
  let ratio7 = rb
end
echo "ratio_7 = $&ratio7"

* range point at 2.8 GHz
let cyc = per
let n = length(time)
let d = v(h1p) - v(h1n)
let up = d gt 0
let win = (time ge 8*cyc) * (time lt 24*cyc)
let rises = up[1,n-1] * (1 - up[0,n-2]) * win[1,n-1]
let count = mean(rises)*(n-1)
let dw = d * win
let ok = (abs(count-8) lt 0.5) * (vecmax(dw) gt 0.15) * (vecmin(dw) lt -0.15)
let range_pass[1] = ok
echo "range point 2.8 GHz, $&count output cycles, pass $&ok"

* ==============================================================================
* Range of the first stage, 2.2 to 4.0 GHz
* ==============================================================================
* The range is the run of passing points that holds 3.2 GHz. The points cover
* the required range and no more, to keep the bench short.
foreach idx 0 3 4
  let fin = range_ghz[$idx]*1e9
  alterparam fin = $&fin
  reset
  let tmax = min(1/(50*fin), 3e-12)
  let tstop = 25.3/fin
  tran $&tmax $&tstop 0 $&tmax

  let fghz = range_ghz[$idx]
  let cyc = 1e-9/fghz
  let tp1 = -1
  let tp2 = -1
  meas tran tp1 when v(inp)=v(inn) rise=10
  meas tran tp2 when v(inp)=v(inn) rise=11
  if tp1 < 0 or abs((tp2-tp1)/cyc - 1) > 0.01
    echo "div: range point $&fghz GHz ran at the wrong input frequency"
    quit 1
  end
  let n = length(time)
  let d = v(h1p) - v(h1n)
  let up = d gt 0
  let win = (time ge 8*cyc) * (time lt 24*cyc)
  let rises = up[1,n-1] * (1 - up[0,n-2]) * win[1,n-1]
  let count = mean(rises)*(n-1)
  let dw = d * win
  let ok = (abs(count-8) lt 0.5) * (vecmax(dw) gt 0.15) * (vecmin(dw) lt -0.15)
  let range_pass[$idx] = ok
  echo "range point $&fghz GHz, $&count output cycles, pass $&ok"
end

* A first stage that fails at 3.2 GHz has no range, and a zero would pass a
* lone maximum, so the run stops instead.
if range_pass[2] < 0.5
  echo "div: the first stage fails at 3.2 GHz"
  quit 1
end
let fminghz = range_ghz[2]
let fmaxghz = range_ghz[2]
let k = 1
while k >= 0
  if range_pass[k] < 0.5
    break
  end
  let fminghz = range_ghz[k]
  let k = k - 1
end
let k = 3
while k < length(range_ghz)
  if range_pass[k] < 0.5
    break
  end
  let fmaxghz = range_ghz[k]
  let k = k + 1
end
echo "fmin_ghz = $&fminghz"
echo "fmax_ghz = $&fmaxghz"
.endc

.end
