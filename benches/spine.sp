spine testbench: spine_drv driving one full 1 mm spine line at 3.2 GHz
* ==============================================================================
* spine.sp                 spine driver and full line at ring levels
* ==============================================================================

.include $ROOT/circuits/spine_line.spice

.param fclk   = 3.2e9
.param tper   = {1/fclk}
.param tedge  = 25p
.param vtop   = 0
.param vswing = 0.35

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The bias block has its own copy of vdda so that power_mw is the driver's alone.
VDDA  vdda  0 {vdd}
VBIAS vddab 0 {vdd}

XBIAS ibcp ibgm ibring ibaux0 ibaux1 ibaux2 ibaux3 ibdiv0 ibdiv1 ibc2c
+     ibspine ibspine1 ibspine2 ibspine3 ibdum1 ibdum2 ibdum3 vddab 0 bias

* stand-ins for the other receivers' input diodes
XLCP  ibcp     ibcp     0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLGM  ibgm     ibgm     0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLRG  ibring   ibring   0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLA0  ibaux0   ibaux0   0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLA1  ibaux1   ibaux1   0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLA2  ibaux2   ibaux2   0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLA3  ibaux3   ibaux3   0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLD0  ibdiv0   ibdiv0   0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLD1  ibdiv1   ibdiv1   0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLC2  ibc2c    ibc2c    0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLS1  ibspine1 ibspine1 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLS2  ibspine2 ibspine2 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLS3  ibspine3 ibspine3 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLU1  ibdum1   ibdum1   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XLU2  ibdum2   ibdum2   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XLU3  ibdum3   ibdum3   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* ------------------------------------------------------------------------------
* Ring-level differential source, 50 ohm a side
* ------------------------------------------------------------------------------

VSP  srcp 0 pulse({vdd-vtop-vswing} {vdd-vtop} 0 {tedge} {tedge} {tper/2-tedge} {tper})
VSN  srcn 0 pulse({vdd-vtop} {vdd-vtop-vswing} 0 {tedge} {tedge} {tper/2-tedge} {tper})
RSP  srcp inp 50
RSN  srcn inn 50

* ------------------------------------------------------------------------------
* Driver and line
* ------------------------------------------------------------------------------

XDRV  inp inn outp outn ibspine vdda 0 spine_drv
XLINE outp outn t0p t0n t1p t1n t2p t2n t3p t3n spine_line

.control
set num_threads=1
option method=trap

let tstart = 2.5e-9

* Three runs: 3.2 GHz and 2.8 GHz with a 0.35 V swing just under vdda, then
* 3.2 GHz with the wide swing of the ring as it stands (1 V about vdda - 0.8 V,
* 50 ps edges), which bounces the pre-driver tail hardest.
let runs = 0
foreach freq 3.2e9 2.8e9 3.2e9
let runs = runs + 1
alterparam fclk=$freq
if runs = 3
  alterparam vtop=0.3
  alterparam vswing=1.0
  alterparam tedge=50p
end
reset
let fnow  = $freq
let tstop = tstart + 4/fnow
tran 0.5p 4.0e-9 0 1.5p

* ------------------------------------------------------------------------------
* Swings, worst side
* ------------------------------------------------------------------------------

foreach node t3p t3n outp outn
  let vhi = -1e3
  let vlo = 1e3
  meas tran vhi max v($node) from=$&tstart to=$&tstop
  meas tran vlo min v($node) from=$&tstart to=$&tstop
  if ( vhi < -1e2 ) | ( vlo > 1e2 )
    echo "spine: no level on $node"
    quit 1
  end
  let swing_$node = vhi - vlo
end
let far_swing  = swing_t3p
if swing_t3n < far_swing
  let far_swing = swing_t3n
end
let near_swing = swing_outp
if swing_outn < near_swing
  let near_swing = swing_outn
end

* ------------------------------------------------------------------------------
* Far-tap 20-80% edges, worst of both sides and directions
* ------------------------------------------------------------------------------

let far_edge = 0
foreach node t3p t3n
  let vhi = -1e3
  let vlo = 1e3
  meas tran vhi max v($node) from=$&tstart to=$&tstop
  meas tran vlo min v($node) from=$&tstart to=$&tstop
  if ( vhi < -1e2 ) | ( vlo > 1e2 )
    echo "spine: no level on $node"
    quit 1
  end
  let v20 = vlo + 0.2*(vhi - vlo)
  let v80 = vlo + 0.8*(vhi - vlo)

  let ta = -1
  let tb = -1
  meas tran ta when v($node)=$&v20 rise=1 from=$&tstart
  if ta < 0
    echo "spine: no rising edge on $node"
    quit 1
  end
  meas tran tb when v($node)=$&v80 rise=1 from=$&ta
  if tb < 0
    echo "spine: rising edge on $node not completed"
    quit 1
  end
  if tb - ta > far_edge
    let far_edge = tb - ta
  end

  let ta = -1
  let tb = -1
  meas tran ta when v($node)=$&v80 fall=1 from=$&tstart
  if ta < 0
    echo "spine: no falling edge on $node"
    quit 1
  end
  meas tran tb when v($node)=$&v20 fall=1 from=$&ta
  if tb < 0
    echo "spine: falling edge on $node not completed"
    quit 1
  end
  if tb - ta > far_edge
    let far_edge = tb - ta
  end
end

* ------------------------------------------------------------------------------
* Input to far tap delay, mean of both edges
* ------------------------------------------------------------------------------

let vdin  = v(inp) - v(inn)
let vdfar = v(t3p) - v(t3n)
let tin_r  = -1
let tin_f  = -1
let tfar_r = -1
let tfar_f = -1
meas tran tin_r when vdin=0 rise=1 from=$&tstart
meas tran tin_f when vdin=0 fall=1 from=$&tstart
if ( tin_r < 0 ) | ( tin_f < 0 )
  echo "spine: no input crossing"
  quit 1
end
meas tran tfar_r when vdfar=0 rise=1 from=$&tin_r
meas tran tfar_f when vdfar=0 fall=1 from=$&tin_f
if ( tfar_r < 0 ) | ( tfar_f < 0 )
  echo "spine: no far-tap crossing"
  quit 1
end
let delay = 0.5*((tfar_r - tin_r) + (tfar_f - tin_f))

* ------------------------------------------------------------------------------
* Driver supply power over whole cycles
* ------------------------------------------------------------------------------

let iavg = 1
meas tran iavg avg i(VDDA) from=$&tstart to=$&tstop
if iavg > 0
  echo "spine: no supply current"
  quit 1
end
let power = -iavg*v(vdda)[0]

let far_swing_mv  = far_swing*1e3
let far_edge_ps   = far_edge*1e12
let near_swing_mv = near_swing*1e3
let delay_ps      = delay*1e12
let power_mw      = power*1e3
if runs = 1
  echo "far_swing_mv = $&far_swing_mv"
  echo "far_edge_ps = $&far_edge_ps"
  echo "near_swing_mv = $&near_swing_mv"
  echo "delay_ps = $&delay_ps"
  echo "power_mw = $&power_mw"
end
if runs = 2
  echo "far_swing_2g8_mv = $&far_swing_mv"
  echo "far_edge_2g8_ps = $&far_edge_ps"
  echo "near_swing_2g8_mv = $&near_swing_mv"
  echo "delay_2g8_ps = $&delay_ps"
end
if runs = 3
  echo "far_swing_wide_mv = $&far_swing_mv"
  echo "far_edge_wide_ps = $&far_edge_ps"
  echo "delay_wide_ps = $&delay_ps"
end
end
.endc

.end
