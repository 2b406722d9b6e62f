pfdbbpd: PFD reset pulse, dead zone and zero, BBPD zero and delay trim
* ==============================================================================
* pfdbbpd.sp               PFD and BBPD zeros with the BBPD trim search
* ==============================================================================

* ------------------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------------------
* The first edge, at its own skew, only sets the flip-flops and the latch to a
* known state. The second edge is the measured one, and the third closes a
* full 100 MHz cycle for the check that early holds. Searches stop after the
* second edge.
.param skew  = 0
.param skew1 = 200p
.param code  = 8
.param tedge = 100p
.param t1 = 0.3n  t2 = 4.3n  t3 = 14.3n

Vvddl  vddl 0 {vddl}

Vref   refsrc 0 pwl(0 0  {t1} 0  {t1+tedge} {vddl}  2.3n {vddl}  {2.3n+tedge} 0
+                  {t2} 0  {t2+tedge} {vddl}  9.3n {vddl}  {9.3n+tedge} 0  {t3} 0  {t3+tedge} {vddl})
Vdiv   divsrc 0 pwl(0 0  {t1+skew1} 0  {t1+tedge+skew1} {vddl}  {2.3n+skew1} {vddl}  {2.3n+tedge+skew1} 0
+                  {t2+skew} 0  {t2+tedge+skew} {vddl}  {9.3n+skew} {vddl}  {9.3n+tedge+skew} 0
+                  {t3+skew} 0  {t3+tedge+skew} {vddl})
Rref   refsrc refin 50
Rdiv   divsrc divin 50

* trim bits from the code
Vd0    d0 0 {vddl*(code - 2*floor(code/2))}
Vd1    d1 0 {vddl*(floor(code/2) - 2*floor(code/4))}
Vd2    d2 0 {vddl*(floor(code/4) - 2*floor(code/8))}
Vd3    d3 0 {vddl*(floor(code/8) - 2*floor(code/16))}

* ------------------------------------------------------------------------------
* devices under test
* ------------------------------------------------------------------------------
* div is driven through a second refbuf so that both inputs see the same edge.
Xrefbuf  refin ref vddl 0 refbuf
Xdivbuf  divin div vddl 0 refbuf
Xpfd     ref div 0 0 up dn vddl 0 pfd
Xbbpd    ref div d0 d1 d2 d3 early vddl 0 bbpd

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------
* level shifter, its outputs loaded by the pump's 7 um steering gates
Vvdda  vdda 0 {vdd}
Xlvl   up dn upp upn dnp dnn vddl vdda 0 lvl_up
Cupp   upp 0 20f
Cupn   upn 0 20f
Cdnp   dnp 0 20f
Cdnn   dnn 0 20f

* logic clock and early inputs
Xlogck  logck  ref   vddl 0 sg13g2_buf_1
Xlogin  logear early vddl 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1

* levels from the supply
op
let vl   = v(vddl)
let lo20 = 0.2*vl
let hi80 = 0.8*vl
let half = 0.5*vl
let high = 0.9*vl
set lo20 = "$&lo20"
set hi80 = "$&hi80"
set half = "$&half"
set high = "$&high"
destroy all

* ==============================================================================
* refbuf edge and reset pulse, aligned inputs
* ==============================================================================
alterparam skew  = 0
alterparam skew1 = 0
alterparam code  = 8
reset
tran 5p 6.5n
let tr_ref = -1e3
let tf_ref = -1e3
let tup_r  = -1e3
let tup_f  = -1e3
let tdn_r  = -1e3
let tdn_f  = -1e3
meas tran tr_ref trig v(ref) val=$lo20 rise=2 targ v(ref) val=$hi80 rise=2
meas tran tf_ref trig v(ref) val=$hi80 fall=1 targ v(ref) val=$lo20 fall=1
meas tran tup_r  when v(up)=$half rise=2
meas tran tup_f  when v(up)=$half fall=2
meas tran tdn_r  when v(dn)=$half rise=2
meas tran tdn_f  when v(dn)=$half fall=2
if tr_ref lt -999 or tf_ref lt -999 or tup_r lt -999 or tup_f lt -999 or tdn_r lt -999 or tdn_f lt -999
  echo "pfdbbpd: no edge in the aligned run"
  quit 1
end
let edge_ps = 1e12*tr_ref
if tf_ref gt tr_ref
  let edge_ps = 1e12*tf_ref
end
let rise_last = tup_r
if tdn_r gt tup_r
  let rise_last = tdn_r
end
let fall_first = tup_f
if tdn_f lt tup_f
  let fall_first = tdn_f
end
let reset_ps = 1e12*(fall_first - rise_last)
echo "refbuf_edge_ps = $&edge_ps"
echo "reset_ps = $&reset_ps"
destroy all

* ==============================================================================
* early, valid 2 ns after ref and held through the cycle
* ==============================================================================
* The first edge decides the other way, so early must change at the second.
let worst_delay = 0
foreach state 1 0
  if $state eq 1
    alterparam skew  = -150p
    alterparam skew1 = 150p
  else
    alterparam skew  = 150p
    alterparam skew1 = -150p
  end
  reset
  tran 5p 14.4n
  let tref  = -1e3
  let tout  = -1e3
  let vmin  = -1e3
  let vmax  = -1e3
  meas tran tref when v(ref)=$half rise=2
  if $state eq 1
    meas tran tout when v(early)=$half rise=1 from=4n
  else
    meas tran tout when v(early)=$half fall=1 from=4n
  end
  meas tran vmin min v(early) from=6.3n to=14.35n
  meas tran vmax max v(early) from=6.3n to=14.35n
  if tref lt -999 or tout lt -999 or vmin lt -999 or vmax lt -999
    echo "pfdbbpd: early did not switch to $state"
    quit 1
  end
  let delay = tout - tref
  set delay = "$&delay"
  set vmin = "$&vmin"
  set vmax = "$&vmax"
  destroy all
  if $delay gt worst_delay
    let worst_delay = $delay
  end
  if $state eq 1
    if $vmin lt $high
      echo "pfdbbpd: early fell before the next ref edge"
      quit 1
    end
  else
    if $vmax gt $lo20
      echo "pfdbbpd: early rose before the next ref edge"
      quit 1
    end
  end
end
let early_ps = 1e12*worst_delay
echo "early_delay_ps = $&early_ps"
alterparam skew1 = 200p

* ==============================================================================
* PFD zero, equal up and dn widths
* ==============================================================================
let lo = -60e-12
let hi = 60e-12
repeat 10
  let mid = 0.5*(lo + hi)
  alterparam skew = $&mid
  reset
  tran 5p 6.5n
  let tup_r = -1e3
  let tup_f = -1e3
  let tdn_r = -1e3
  let tdn_f = -1e3
  meas tran tup_r when v(up)=$half rise=2
  meas tran tup_f when v(up)=$half fall=2
  meas tran tdn_r when v(dn)=$half rise=2
  meas tran tdn_f when v(dn)=$half fall=2
  if tup_r lt -999 or tup_f lt -999 or tdn_r lt -999 or tdn_f lt -999
    echo "pfdbbpd: no pulse in the PFD search"
    quit 1
  end
  let excess = (tup_f - tup_r) - (tdn_f - tdn_r)
  set excess = "$&excess"
  destroy all
  if $excess gt 0
    let hi = mid
  else
    let lo = mid
  end
end
let pfd_zero = 0.5*(lo + hi)
let pfd_zero_ps = 1e12*pfd_zero
echo "pfd_zero_ps = $&pfd_zero_ps"

* ==============================================================================
* dead zone and small-skew gain about the PFD zero
* ==============================================================================
* A skew step of 5 ps either side must come out as a 5 ps width difference,
* with both pulses at full height.
let excess_side = vector(2)
let peak_side   = vector(2)
let side = 0
foreach step -5e-12 5e-12
  let skew_now = pfd_zero + $step
  alterparam skew = $&skew_now
  reset
  tran 5p 6.5n
  let tup_r = -1e3
  let tup_f = -1e3
  let tdn_r = -1e3
  let tdn_f = -1e3
  let pup = -1e3
  let pdn = -1e3
  meas tran tup_r when v(up)=$half rise=2
  meas tran tup_f when v(up)=$half fall=2
  meas tran tdn_r when v(dn)=$half rise=2
  meas tran tdn_f when v(dn)=$half fall=2
  meas tran pup max v(up) from=4.3n to=6.5n
  meas tran pdn max v(dn) from=4.3n to=6.5n
  if tup_r lt -999 or tup_f lt -999 or tdn_r lt -999 or tdn_f lt -999 or pup lt -999 or pdn lt -999
    echo "pfdbbpd: no pulse in the dead-zone run"
    quit 1
  end
  let excess = (tup_f - tup_r) - (tdn_f - tdn_r)
  let peak = pup
  if pdn lt pup
    let peak = pdn
  end
  set excess = "$&excess"
  set peak = "$&peak"
  destroy all
  let excess_side[side] = $excess
  let peak_side[side]   = $peak
  let side = side + 1
end
let gain = (excess_side[1] - excess_side[0])/10e-12
echo "small_skew_gain = $&gain"
* full height on both sides means no dead zone; otherwise search outwards
let deadzone = 0
if peak_side[0] lt $high or peak_side[1] lt $high or gain lt 0.5
  let lo = 5e-12
  let hi = 200e-12
  repeat 8
    let mid = 0.5*(lo + hi)
    let skew_now = pfd_zero + mid
    alterparam skew = $&skew_now
    reset
    tran 5p 6.5n
    let pup = -1e3
    meas tran pup max v(up) from=4.3n to=6.5n
    if pup lt -999
      echo "pfdbbpd: no pulse in the dead-zone search"
      quit 1
    end
    set pup = "$&pup"
    destroy all
    if $pup lt $high
      let lo = mid
    else
      let hi = mid
    end
  end
  let deadzone = hi
end
let deadzone_ps = 1e12*deadzone
echo "deadzone_ps = $&deadzone_ps"

* ==============================================================================
* BBPD zero for trim codes
* ==============================================================================
* early is read 2 ns after the second ref edge. The zero is the skew at which
* it changes, and a larger code delays div more, moving the zero earlier.
let zero = vector(16)
let known = vector(16)*0
let todo = vector(3)
let todo[0] = 8
let todo[1] = 0
let todo[2] = 15
let pass = 0
repeat 2
  foreach slot 0 1 2
    let code_now = todo[$slot]
    if known[code_now] eq 0
      alterparam code = $&code_now
      let lo = -250e-12
      let hi = 250e-12
      repeat 11
        let mid = 0.5*(lo + hi)
        alterparam skew = $&mid
        reset
        tran 5p 6.35n
        let level = -1e3
        meas tran level find v(early) at=6.3n
        if level lt -999
          echo "pfdbbpd: early unreadable in the BBPD search"
          quit 1
        end
        set level = "$&level"
        destroy all
        if $level gt $half
          let lo = mid
        else
          let hi = mid
        end
      end
      let zero[$&code_now] = 0.5*(lo + hi)
      let known[$&code_now] = 1
    end
  end

  * after the first pass, try the code nearest the PFD zero and its neighbours
  if pass eq 0
    let slope = (zero[15] - zero[0])/15
    let best = 8
    if slope lt 0
      let best = floor(8 + (pfd_zero - zero[8])/slope + 0.5)
    end
    if best lt 1
      let best = 1
    end
    if best gt 14
      let best = 14
    end
    let todo[0] = best - 1
    let todo[1] = best
    let todo[2] = best + 1
  end
  let pass = pass + 1
end

let trim = 8
let offset_best = abs(zero[8] - pfd_zero)
let k = 0
repeat 16
  if known[k] eq 1
    if abs(zero[k] - pfd_zero) lt offset_best
      let offset_best = abs(zero[k] - pfd_zero)
      let trim = k
    end
  end
  let k = k + 1
end

let zero_mid_ps = 1e12*zero[8]
let zero_trim_ps = 1e12*zero[trim]
let offset_untrimmed_ps = 1e12*(zero[8] - pfd_zero)
let offset_trimmed_ps = 1e12*(zero[trim] - pfd_zero)
let lsb_ps = -1e12*slope
set trim = "$&trim"
echo "bbpd_zero_ps_code8 = $&zero_mid_ps"
echo "bbpd_zero_ps_code$trim = $&zero_trim_ps"
echo "trim_lsb_ps = $&lsb_ps"
echo "offset_untrimmed_ps = $&offset_untrimmed_ps"
echo "offset_trimmed_ps = $&offset_trimmed_ps"
echo "trim_code = $trim"
.endc

.end
