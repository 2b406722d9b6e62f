tailnoise testbench: relative current noise of the ring tail reference
* ==============================================================================
* tailnoise.sp             ibring current noise against its DC value
* ==============================================================================

* The supply carries an AC entry only because .noise needs an input source.
VDDA vdda 0 dc {vdd} ac 1

XDUT ibcp ibgm ibring ibaux0 ibaux1 ibaux2 ibaux3 ibdiv0 ibdiv1 ibc2c
+ ibspine0 ibspine1 ibspine2 ibspine3 ibdum1 ibdum2 ibdum3 vdda 0 bias

* ------------------------------------------------------------------------------
* ibring into a noiseless sense resistor
* ------------------------------------------------------------------------------
* The ring's mirror diode sits near 1 V, so the sense point is held there. The
* sense resistor is noiseless and far below the output resistance, so its
* voltage is the output current noise times 1 kohm.
VSENSE rload 0 1.0
RSENSE ibring rload 1k noisy=0

* ------------------------------------------------------------------------------
* Other outputs into receiver diodes
* ------------------------------------------------------------------------------
XLCP ibcp     ibcp     0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLGM ibgm     ibgm     0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLA0 ibaux0   ibaux0   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XLA1 ibaux1   ibaux1   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XLA2 ibaux2   ibaux2   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XLA3 ibaux3   ibaux3   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XLD0 ibdiv0   ibdiv0   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XLD1 ibdiv1   ibdiv1   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XLC  ibc2c    ibc2c    0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XLS0 ibspine0 ibspine0 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLS1 ibspine1 ibspine1 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLS2 ibspine2 ibspine2 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLS3 ibspine3 ibspine3 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XLU1 ibdum1   ibdum1   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XLU2 ibdum2   ibdum2   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XLU3 ibdum3   ibdum3   0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

.control
set num_threads=1

op
let idc = abs(i(vsense))
if idc lt 10e-6
  echo "tailnoise: ibring carries no current"
  quit 1
end
set idc = "$&idc"

* One frequency a run, so each figure reads from a single point
noise v(ibring, rload) vdda lin 1 100k 100k
let rel_100k = -1
let rel_100k = onoise_spectrum / 1000 / $idc
if rel_100k lt 0
  echo "tailnoise: noise at 100 kHz failed"
  quit 1
end
set rel_100k = "$&rel_100k"

noise v(ibring, rload) vdda lin 1 1meg 1meg
let rel_1meg = -1
let rel_1meg = onoise_spectrum / 1000 / $idc
if rel_1meg lt 0
  echo "tailnoise: noise at 1 MHz failed"
  quit 1
end
set rel_1meg = "$&rel_1meg"

echo "rel_100k = $rel_100k"
echo "rel_1meg = $rel_1meg"
.endc
.end
