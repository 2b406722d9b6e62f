* core: drawn ring_core alone with its buffers, band 31 at tail code 27
* ==============================================================================
* core.sp                  drawn ring core's top band, settled
* ==============================================================================

.option klu

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDDA   vdda 0 {vdd}
VDDL   vddl 0 {vddl}

XBIAS  ibcp ibgm ibring ibaux0 ibaux1 ibaux2 ibaux3 ibdiv0 ibdiv1 ibc2c
+      ibspine0 ibspine1 ibspine2 ibspine3 ibdum1 ibdum2 ibdum3 vdda 0 bias

* outputs whose blocks are not in this bench end in a copy of their diode
XMDCP  ibcp  ibcp  0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u
XMDD1  ibdiv1 ibdiv1 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMDC2  ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u

* ------------------------------------------------------------------------------
* Controls: band 31, tail code 27, vp at the Gm's reference
* ------------------------------------------------------------------------------

VB0    b0 0 {vddl}
VB1    b1 0 {vddl}
VB2    b2 0 {vddl}
VB3    b3 0 {vddl}
VB4    b4 0 {vddl}
VP     vp 0 {vdd/2}
VC1     c1    0 {vddl}
VC2     c2    0 {vddl}
VC3     c3    0 {vddl}
VC4     c4    0 {vddl}
VC5     c5    0 {vddl}
VC6     c6    0 {vddl}
VC7     c7    0 {vddl}
VC8     c8    0 {vddl}
VC9     c9    0 {vddl}
VC10    c10   0 {vddl}
VC11    c11   0 {vddl}
VC12    c12   0 {vddl}
VC13    c13   0 {vddl}
VC14    c14   0 {vddl}
VC15    c15   0 {vddl}
VC16    c16   0 {vddl}
VC17    c17   0 {vddl}
VC18    c18   0 {vddl}
VC19    c19   0 {vddl}
VC20    c20   0 {vddl}
VC21    c21   0 {vddl}
VC22    c22   0 {vddl}
VC23    c23   0 {vddl}
VC24    c24   0 {vddl}
VC25    c25   0 {vddl}
VC26    c26   0 {vddl}
VC27    c27   0 {vddl}
VC28    c28   0 {0}
VC29    c29   0 {0}
VC30    c30   0 {0}
VC31    c31   0 {0}

* ------------------------------------------------------------------------------
* Ring and its loads
* ------------------------------------------------------------------------------

XRING  p0 n0 p1 n1 p2 n2 p3 n3 b0 b1 b2 b3 b4
+      c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+      ibring sum nd ngt gb vdda vddl 0 ring_core
XTUNE  vp ibgm ibring sum nd ngt gb vdda 0 ring_tune

XAUX0  p0 n0 ap0 an0 ibaux0 vdda 0 aux_buf
XAUX1  p1 n1 ap1 an1 ibaux1 vdda 0 aux_buf
XAUX2  p2 n2 ap2 an2 ibaux2 vdda 0 aux_buf
XAUX3  p3 n3 ap3 an3 ibaux3 vdda 0 aux_buf

* the divider's first stage and pll_top's dummies on the buffer outputs
XLOAD0 ap0 an0 ibdiv0 vdda 0 aux_load
XLOAD1 ap1 an1 ibdum1 vdda 0 aux_load
XLOAD2 ap2 an2 ibdum2 vdda 0 aux_load
XLOAD3 ap3 an3 ibdum3 vdda 0 aux_load

* every phase's spine driver input stage, as on the oscillator bench
XMSD0  ibspine0 ibspine0 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XRST0  vdda st0 0 rppd w=3u l=2.6u
XCST0  st0 vdda cap_cmim w=10u l=10u
XQS0p1 st0 p0 es0p 0 npn13G2 Nx=1
XQS0p2 st0 p0 es0p 0 npn13G2 Nx=1
XQS0p3 st0 p0 es0p 0 npn13G2 Nx=1
XQS0p4 st0 p0 es0p 0 npn13G2 Nx=1
XMS0p   es0p ibspine0 0 0 sg13_hv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
XCSC0p  es0p sb0p cap_cmim w=10u l=10u
XRSB0p  svb0 sb0p 0 rppd w=0.5u l=9.35u
CSB0p   sb0p 0 50f
CSI0p   p0 0 4f
XQS0n1 st0 n0 es0n 0 npn13G2 Nx=1
XQS0n2 st0 n0 es0n 0 npn13G2 Nx=1
XQS0n3 st0 n0 es0n 0 npn13G2 Nx=1
XQS0n4 st0 n0 es0n 0 npn13G2 Nx=1
XMS0n   es0n ibspine0 0 0 sg13_hv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
XCSC0n  es0n sb0n cap_cmim w=10u l=10u
XRSB0n  svb0 sb0n 0 rppd w=0.5u l=9.35u
CSB0n   sb0n 0 50f
CSI0n   n0 0 4f
XRSL0  es0p es0n 0 rppd w=1u l=3.2u
XRSV0  vdda svb0 0 rppd w=0.5u l=14.2u
XMSV0  svb0 ibspine0 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XCSV0  svb0 vdda cap_cmim w=10u l=10u
XMSD1  ibspine1 ibspine1 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XRST1  vdda st1 0 rppd w=3u l=2.6u
XCST1  st1 vdda cap_cmim w=10u l=10u
XQS1p1 st1 p1 es1p 0 npn13G2 Nx=1
XQS1p2 st1 p1 es1p 0 npn13G2 Nx=1
XQS1p3 st1 p1 es1p 0 npn13G2 Nx=1
XQS1p4 st1 p1 es1p 0 npn13G2 Nx=1
XMS1p   es1p ibspine1 0 0 sg13_hv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
XCSC1p  es1p sb1p cap_cmim w=10u l=10u
XRSB1p  svb1 sb1p 0 rppd w=0.5u l=9.35u
CSB1p   sb1p 0 50f
CSI1p   p1 0 4f
XQS1n1 st1 n1 es1n 0 npn13G2 Nx=1
XQS1n2 st1 n1 es1n 0 npn13G2 Nx=1
XQS1n3 st1 n1 es1n 0 npn13G2 Nx=1
XQS1n4 st1 n1 es1n 0 npn13G2 Nx=1
XMS1n   es1n ibspine1 0 0 sg13_hv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
XCSC1n  es1n sb1n cap_cmim w=10u l=10u
XRSB1n  svb1 sb1n 0 rppd w=0.5u l=9.35u
CSB1n   sb1n 0 50f
CSI1n   n1 0 4f
XRSL1  es1p es1n 0 rppd w=1u l=3.2u
XRSV1  vdda svb1 0 rppd w=0.5u l=14.2u
XMSV1  svb1 ibspine1 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XCSV1  svb1 vdda cap_cmim w=10u l=10u
XMSD2  ibspine2 ibspine2 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XRST2  vdda st2 0 rppd w=3u l=2.6u
XCST2  st2 vdda cap_cmim w=10u l=10u
XQS2p1 st2 p2 es2p 0 npn13G2 Nx=1
XQS2p2 st2 p2 es2p 0 npn13G2 Nx=1
XQS2p3 st2 p2 es2p 0 npn13G2 Nx=1
XQS2p4 st2 p2 es2p 0 npn13G2 Nx=1
XMS2p   es2p ibspine2 0 0 sg13_hv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
XCSC2p  es2p sb2p cap_cmim w=10u l=10u
XRSB2p  svb2 sb2p 0 rppd w=0.5u l=9.35u
CSB2p   sb2p 0 50f
CSI2p   p2 0 4f
XQS2n1 st2 n2 es2n 0 npn13G2 Nx=1
XQS2n2 st2 n2 es2n 0 npn13G2 Nx=1
XQS2n3 st2 n2 es2n 0 npn13G2 Nx=1
XQS2n4 st2 n2 es2n 0 npn13G2 Nx=1
XMS2n   es2n ibspine2 0 0 sg13_hv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
XCSC2n  es2n sb2n cap_cmim w=10u l=10u
XRSB2n  svb2 sb2n 0 rppd w=0.5u l=9.35u
CSB2n   sb2n 0 50f
CSI2n   n2 0 4f
XRSL2  es2p es2n 0 rppd w=1u l=3.2u
XRSV2  vdda svb2 0 rppd w=0.5u l=14.2u
XMSV2  svb2 ibspine2 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XCSV2  svb2 vdda cap_cmim w=10u l=10u
XMSD3  ibspine3 ibspine3 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XRST3  vdda st3 0 rppd w=3u l=2.6u
XCST3  st3 vdda cap_cmim w=10u l=10u
XQS3p1 st3 p3 es3p 0 npn13G2 Nx=1
XQS3p2 st3 p3 es3p 0 npn13G2 Nx=1
XQS3p3 st3 p3 es3p 0 npn13G2 Nx=1
XQS3p4 st3 p3 es3p 0 npn13G2 Nx=1
XMS3p   es3p ibspine3 0 0 sg13_hv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
XCSC3p  es3p sb3p cap_cmim w=10u l=10u
XRSB3p  svb3 sb3p 0 rppd w=0.5u l=9.35u
CSB3p   sb3p 0 50f
CSI3p   p3 0 4f
XQS3n1 st3 n3 es3n 0 npn13G2 Nx=1
XQS3n2 st3 n3 es3n 0 npn13G2 Nx=1
XQS3n3 st3 n3 es3n 0 npn13G2 Nx=1
XQS3n4 st3 n3 es3n 0 npn13G2 Nx=1
XMS3n   es3n ibspine3 0 0 sg13_hv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
XCSC3n  es3n sb3n cap_cmim w=10u l=10u
XRSB3n  svb3 sb3n 0 rppd w=0.5u l=9.35u
CSB3n   sb3n 0 50f
CSI3n   n3 0 4f
XRSL3  es3p es3n 0 rppd w=1u l=3.2u
XRSV3  vdda svb3 0 rppd w=0.5u l=14.2u
XMSV3  svb3 ibspine3 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XCSV3  svb3 vdda cap_cmim w=10u l=10u

* start-up kick, 1 mA for 0.1 ns out of one ring node
IKICK  p0 0 PWL(0 0 0.1n 0 0.12n 1m 0.22n 1m 0.24n 0)

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* Twenty periods from 25 ns and the twenty after them: the second is the
* figure, and their difference shows that the ring has settled.
.control
set num_threads=1
tran 5p 40n
meas tran t_first when v(p0)=v(n0) rise=1 from=25n
meas tran t_mid when v(p0)=v(n0) rise=21 from=25n
meas tran t_last when v(p0)=v(n0) rise=41 from=25n
let high_ghz = 20 / (t_last - t_mid) / 1e9
let early_ghz = 20 / (t_mid - t_first) / 1e9
let settle_ppm = (high_ghz - early_ghz) / high_ghz * 1e6
echo "high_ghz = $&high_ghz"
echo "settle_ppm = $&settle_ppm"
.endc

.end
