bias testbench: start-up, ring reference settling, temperature drift and power
* ==============================================================================
* bias.sp                  bias start-up, settling and drift
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, ramped from zero
* ------------------------------------------------------------------------------
.param tramp = 100n
VDDA vdda 0 dc {vdd} pwl(0 0 10n 0 {10n+tramp} {vdd})

XDUT ibcp ibgm ibring ibaux0 ibaux1 ibaux2 ibaux3 ibdiv0 ibdiv1 ibc2c
+ ibspine0 ibspine1 ibspine2 ibspine3 ibdum1 ibdum2 ibdum3 vdda 0 bias

* ------------------------------------------------------------------------------
* Receiver diodes, each behind a 0 V ammeter
* ------------------------------------------------------------------------------
* The CML receivers' diodes copy cml_div2, aux_load and spine_drv. The pump, Gm and ring
* diodes are stand-ins of the same kind until those blocks fix their sizes.
VMCP  ibcp     lcp  0
XLCP  lcp  lcp  0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
VMGM  ibgm     lgm  0
XLGM  lgm  lgm  0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
VMR   ibring   lr   0
XLR   lr   lr   0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=6.04u ps=13.36u
VMA0  ibaux0   la0  0
XLA0  la0  la0  0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
VMA1  ibaux1   la1  0
XLA1  la1  la1  0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
VMA2  ibaux2   la2  0
XLA2  la2  la2  0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
VMA3  ibaux3   la3  0
XLA3  la3  la3  0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
VMD0  ibdiv0   ld0  0
XLD0  ld0  ld0  0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
VMD1  ibdiv1   ld1  0
XLD1  ld1  ld1  0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
VMC   ibc2c    lc   0
XLC   lc   lc   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
VMS0  ibspine0 ls0  0
XLS0  ls0  ls0  0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
VMS1  ibspine1 ls1  0
XLS1  ls1  ls1  0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
VMS2  ibspine2 ls2  0
XLS2  ls2  ls2  0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
VMS3  ibspine3 ls3  0
XLS3  ls3  ls3  0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
VMU1  ibdum1   lu1  0
XLU1  lu1  lu1  0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
VMU2  ibdum2   lu2  0
XLU2  lu2  lu2  0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
VMU3  ibdum3   lu3  0
XLU3  lu3  lu3  0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Start-up and settling
* ------------------------------------------------------------------------------
* The run is long because the ring reference filter settles for well over
* 100 us at the slow corner. Final values are the last points of the run.
tran 5n 600u 0 100n
let tstart = 10e-9
let npts = length(time)
let last = npts - 1

let tstartup = 0
foreach meter vma0 vma1 vma2 vma3 vmd0 vmd1 vmc vms0 vms1 vms2 vms3 vmu1 vmu2 vmu3 vmgm
  let iout = i($meter)
  let ifinal = iout[last]
  if abs(ifinal) lt 1e-6
    echo "bias: output through $meter carries no current"
    quit 1
  end
  let late = time * (abs(iout - ifinal) gt 0.01 * abs(ifinal))
  if vecmax(late) gt tstartup
    let tstartup = vecmax(late)
  end
end
let startup_us = (tstartup - tstart) * 1e6
set startup_us = "$&startup_us"
if tstartup ge time[last] * 0.5
  echo "bias: constant-gm outputs do not settle within the run"
  quit 1
end

let iring = i(vmr)
let iringfinal = iring[last]
if abs(iringfinal) lt 10e-6
  echo "bias: ibring carries no current"
  quit 1
end
let late_ring = time * (abs(iring - iringfinal) gt 0.001 * abs(iringfinal))
let ring_settle_us = (vecmax(late_ring) - tstart) * 1e6
set ring_settle_us = "$&ring_settle_us"
if vecmax(late_ring) ge time[last] * 0.8
  echo "bias: ibring does not settle within the run"
  quit 1
end

* ------------------------------------------------------------------------------
* Power at the corner
* ------------------------------------------------------------------------------
op
let power_mw = -i(vdda) * v(vdda) * 1e3
set power_mw = "$&power_mw"

* ------------------------------------------------------------------------------
* Temperature sweep
* ------------------------------------------------------------------------------
* Results move between plots as strings, because every op opens a new plot.
option temp=27
op
set ring27 = "$&i(vmr)"
set cp27 = "$&i(vmcp)"
set ring_drift = 0
set cp_drift = 0
foreach celsius -40 -20 0 27 50 75 100 125
  option temp=$celsius
  op
  if abs(i(vmr)) lt 10e-6
    echo "bias: ibring lost at $celsius C"
    quit 1
  end
  let dring = 100 * abs(i(vmr) / $ring27 - 1)
  let dcp = 100 * abs(i(vmcp) / $cp27 - 1)
  if dring gt $ring_drift
    set ring_drift = "$&dring"
  end
  if dcp gt $cp_drift
    set cp_drift = "$&dcp"
  end
  if $celsius eq -40
    set cgm_cold = "$&i(vma0)"
  end
  if $celsius eq 125
    set cgm_hot = "$&i(vma0)"
  end
end
let cgm_ratio = $cgm_hot / $cgm_cold

echo "startup_us = $startup_us"
echo "ring_settle_us = $ring_settle_us"
echo "ring_drift_pct = $ring_drift"
echo "cgm_ratio = $&cgm_ratio"
echo "cp_drift_pct = $cp_drift"
echo "power_mw = $power_mw"
.endc
.end
