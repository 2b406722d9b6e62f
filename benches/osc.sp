* osc: ring_core range, overlap, gain, drift, start-up and Vce with its buffers and loads
* ==============================================================================
* osc.sp                   ring_core tuning curves, Kvp, drift, start-up, Vce
* ==============================================================================

* ------------------------------------------------------------------------------
* Sweep parameters
* ------------------------------------------------------------------------------

* Each run starts from the operating point with a kick and holds its first band
* for a pre-roll of tp, long enough for the ring to settle. From tp on, the band
* bits step to the next band every tw, so one transient gives a whole tuning
* curve at a fixed tail code: window k (k = 1 to 31) holds band w<k> from
* tp + (k-1) tw. The tail code settles behind the 1.6 MHz mirror filter, so it
* is set once a run. vp holds vlo until tp and vhi after it.
.param code = 15
.param tp = 16n tw = 2.4n vlo = 1.25 vhi = 1.25
.param w0=0 w1=1 w2=2 w3=3 w4=4 w5=5 w6=6 w7=7 w8=8 w9=9 w10=10 w11=11 w12=12 w13=13 w14=14 w15=15
+ w16=16 w17=17 w18=18 w19=19 w20=20 w21=21 w22=22 w23=23 w24=24 w25=25 w26=26 w27=27 w28=28 w29=29 w30=30 w31=31
.func bit(x, j) = floor(x / pow(2, j)) - 2 * floor(x / pow(2, j + 1))

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDDA   vdda 0 {vdd}
VRING  vddr 0 {vdd}
VDDL   vddl 0 {vddl}

XBIAS  ibcp ibgm ibring ibaux0 ibaux1 ibaux2 ibaux3 ibdiv0 ibdiv1 ibc2c
+      ibspine0 ibspine1 ibspine2 ibspine3 ibdum1 ibdum2 ibdum3 vdda 0 bias

* outputs whose blocks are not in this bench end in a copy of their diode
XMDCP  ibcp  ibcp  0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u
XMDD1  ibdiv1 ibdiv1 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMDC2  ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u
XMDU1  ibdum1 ibdum1 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMDU2  ibdum2 ibdum2 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMDU3  ibdum3 ibdum3 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u


* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* band bits, 60 ps edges into ring_core's bit inverters
VB0    b0 0 PWL(0 {vddl*bit(w0,0)}
+      {tp+0*tw-30p} {vddl*bit(w0,0)} {tp+0*tw+30p} {vddl*bit(w1,0)} {tp+1*tw-30p} {vddl*bit(w1,0)} {tp+1*tw+30p} {vddl*bit(w2,0)}
+      {tp+2*tw-30p} {vddl*bit(w2,0)} {tp+2*tw+30p} {vddl*bit(w3,0)} {tp+3*tw-30p} {vddl*bit(w3,0)} {tp+3*tw+30p} {vddl*bit(w4,0)}
+      {tp+4*tw-30p} {vddl*bit(w4,0)} {tp+4*tw+30p} {vddl*bit(w5,0)} {tp+5*tw-30p} {vddl*bit(w5,0)} {tp+5*tw+30p} {vddl*bit(w6,0)}
+      {tp+6*tw-30p} {vddl*bit(w6,0)} {tp+6*tw+30p} {vddl*bit(w7,0)} {tp+7*tw-30p} {vddl*bit(w7,0)} {tp+7*tw+30p} {vddl*bit(w8,0)}
+      {tp+8*tw-30p} {vddl*bit(w8,0)} {tp+8*tw+30p} {vddl*bit(w9,0)} {tp+9*tw-30p} {vddl*bit(w9,0)} {tp+9*tw+30p} {vddl*bit(w10,0)}
+      {tp+10*tw-30p} {vddl*bit(w10,0)} {tp+10*tw+30p} {vddl*bit(w11,0)} {tp+11*tw-30p} {vddl*bit(w11,0)} {tp+11*tw+30p} {vddl*bit(w12,0)}
+      {tp+12*tw-30p} {vddl*bit(w12,0)} {tp+12*tw+30p} {vddl*bit(w13,0)} {tp+13*tw-30p} {vddl*bit(w13,0)} {tp+13*tw+30p} {vddl*bit(w14,0)}
+      {tp+14*tw-30p} {vddl*bit(w14,0)} {tp+14*tw+30p} {vddl*bit(w15,0)} {tp+15*tw-30p} {vddl*bit(w15,0)} {tp+15*tw+30p} {vddl*bit(w16,0)}
+      {tp+16*tw-30p} {vddl*bit(w16,0)} {tp+16*tw+30p} {vddl*bit(w17,0)} {tp+17*tw-30p} {vddl*bit(w17,0)} {tp+17*tw+30p} {vddl*bit(w18,0)}
+      {tp+18*tw-30p} {vddl*bit(w18,0)} {tp+18*tw+30p} {vddl*bit(w19,0)} {tp+19*tw-30p} {vddl*bit(w19,0)} {tp+19*tw+30p} {vddl*bit(w20,0)}
+      {tp+20*tw-30p} {vddl*bit(w20,0)} {tp+20*tw+30p} {vddl*bit(w21,0)} {tp+21*tw-30p} {vddl*bit(w21,0)} {tp+21*tw+30p} {vddl*bit(w22,0)}
+      {tp+22*tw-30p} {vddl*bit(w22,0)} {tp+22*tw+30p} {vddl*bit(w23,0)} {tp+23*tw-30p} {vddl*bit(w23,0)} {tp+23*tw+30p} {vddl*bit(w24,0)}
+      {tp+24*tw-30p} {vddl*bit(w24,0)} {tp+24*tw+30p} {vddl*bit(w25,0)} {tp+25*tw-30p} {vddl*bit(w25,0)} {tp+25*tw+30p} {vddl*bit(w26,0)}
+      {tp+26*tw-30p} {vddl*bit(w26,0)} {tp+26*tw+30p} {vddl*bit(w27,0)} {tp+27*tw-30p} {vddl*bit(w27,0)} {tp+27*tw+30p} {vddl*bit(w28,0)}
+      {tp+28*tw-30p} {vddl*bit(w28,0)} {tp+28*tw+30p} {vddl*bit(w29,0)} {tp+29*tw-30p} {vddl*bit(w29,0)} {tp+29*tw+30p} {vddl*bit(w30,0)}
+      {tp+30*tw-30p} {vddl*bit(w30,0)} {tp+30*tw+30p} {vddl*bit(w31,0)})
VB1    b1 0 PWL(0 {vddl*bit(w0,1)}
+      {tp+0*tw-30p} {vddl*bit(w0,1)} {tp+0*tw+30p} {vddl*bit(w1,1)} {tp+1*tw-30p} {vddl*bit(w1,1)} {tp+1*tw+30p} {vddl*bit(w2,1)}
+      {tp+2*tw-30p} {vddl*bit(w2,1)} {tp+2*tw+30p} {vddl*bit(w3,1)} {tp+3*tw-30p} {vddl*bit(w3,1)} {tp+3*tw+30p} {vddl*bit(w4,1)}
+      {tp+4*tw-30p} {vddl*bit(w4,1)} {tp+4*tw+30p} {vddl*bit(w5,1)} {tp+5*tw-30p} {vddl*bit(w5,1)} {tp+5*tw+30p} {vddl*bit(w6,1)}
+      {tp+6*tw-30p} {vddl*bit(w6,1)} {tp+6*tw+30p} {vddl*bit(w7,1)} {tp+7*tw-30p} {vddl*bit(w7,1)} {tp+7*tw+30p} {vddl*bit(w8,1)}
+      {tp+8*tw-30p} {vddl*bit(w8,1)} {tp+8*tw+30p} {vddl*bit(w9,1)} {tp+9*tw-30p} {vddl*bit(w9,1)} {tp+9*tw+30p} {vddl*bit(w10,1)}
+      {tp+10*tw-30p} {vddl*bit(w10,1)} {tp+10*tw+30p} {vddl*bit(w11,1)} {tp+11*tw-30p} {vddl*bit(w11,1)} {tp+11*tw+30p} {vddl*bit(w12,1)}
+      {tp+12*tw-30p} {vddl*bit(w12,1)} {tp+12*tw+30p} {vddl*bit(w13,1)} {tp+13*tw-30p} {vddl*bit(w13,1)} {tp+13*tw+30p} {vddl*bit(w14,1)}
+      {tp+14*tw-30p} {vddl*bit(w14,1)} {tp+14*tw+30p} {vddl*bit(w15,1)} {tp+15*tw-30p} {vddl*bit(w15,1)} {tp+15*tw+30p} {vddl*bit(w16,1)}
+      {tp+16*tw-30p} {vddl*bit(w16,1)} {tp+16*tw+30p} {vddl*bit(w17,1)} {tp+17*tw-30p} {vddl*bit(w17,1)} {tp+17*tw+30p} {vddl*bit(w18,1)}
+      {tp+18*tw-30p} {vddl*bit(w18,1)} {tp+18*tw+30p} {vddl*bit(w19,1)} {tp+19*tw-30p} {vddl*bit(w19,1)} {tp+19*tw+30p} {vddl*bit(w20,1)}
+      {tp+20*tw-30p} {vddl*bit(w20,1)} {tp+20*tw+30p} {vddl*bit(w21,1)} {tp+21*tw-30p} {vddl*bit(w21,1)} {tp+21*tw+30p} {vddl*bit(w22,1)}
+      {tp+22*tw-30p} {vddl*bit(w22,1)} {tp+22*tw+30p} {vddl*bit(w23,1)} {tp+23*tw-30p} {vddl*bit(w23,1)} {tp+23*tw+30p} {vddl*bit(w24,1)}
+      {tp+24*tw-30p} {vddl*bit(w24,1)} {tp+24*tw+30p} {vddl*bit(w25,1)} {tp+25*tw-30p} {vddl*bit(w25,1)} {tp+25*tw+30p} {vddl*bit(w26,1)}
+      {tp+26*tw-30p} {vddl*bit(w26,1)} {tp+26*tw+30p} {vddl*bit(w27,1)} {tp+27*tw-30p} {vddl*bit(w27,1)} {tp+27*tw+30p} {vddl*bit(w28,1)}
+      {tp+28*tw-30p} {vddl*bit(w28,1)} {tp+28*tw+30p} {vddl*bit(w29,1)} {tp+29*tw-30p} {vddl*bit(w29,1)} {tp+29*tw+30p} {vddl*bit(w30,1)}
+      {tp+30*tw-30p} {vddl*bit(w30,1)} {tp+30*tw+30p} {vddl*bit(w31,1)})
VB2    b2 0 PWL(0 {vddl*bit(w0,2)}
+      {tp+0*tw-30p} {vddl*bit(w0,2)} {tp+0*tw+30p} {vddl*bit(w1,2)} {tp+1*tw-30p} {vddl*bit(w1,2)} {tp+1*tw+30p} {vddl*bit(w2,2)}
+      {tp+2*tw-30p} {vddl*bit(w2,2)} {tp+2*tw+30p} {vddl*bit(w3,2)} {tp+3*tw-30p} {vddl*bit(w3,2)} {tp+3*tw+30p} {vddl*bit(w4,2)}
+      {tp+4*tw-30p} {vddl*bit(w4,2)} {tp+4*tw+30p} {vddl*bit(w5,2)} {tp+5*tw-30p} {vddl*bit(w5,2)} {tp+5*tw+30p} {vddl*bit(w6,2)}
+      {tp+6*tw-30p} {vddl*bit(w6,2)} {tp+6*tw+30p} {vddl*bit(w7,2)} {tp+7*tw-30p} {vddl*bit(w7,2)} {tp+7*tw+30p} {vddl*bit(w8,2)}
+      {tp+8*tw-30p} {vddl*bit(w8,2)} {tp+8*tw+30p} {vddl*bit(w9,2)} {tp+9*tw-30p} {vddl*bit(w9,2)} {tp+9*tw+30p} {vddl*bit(w10,2)}
+      {tp+10*tw-30p} {vddl*bit(w10,2)} {tp+10*tw+30p} {vddl*bit(w11,2)} {tp+11*tw-30p} {vddl*bit(w11,2)} {tp+11*tw+30p} {vddl*bit(w12,2)}
+      {tp+12*tw-30p} {vddl*bit(w12,2)} {tp+12*tw+30p} {vddl*bit(w13,2)} {tp+13*tw-30p} {vddl*bit(w13,2)} {tp+13*tw+30p} {vddl*bit(w14,2)}
+      {tp+14*tw-30p} {vddl*bit(w14,2)} {tp+14*tw+30p} {vddl*bit(w15,2)} {tp+15*tw-30p} {vddl*bit(w15,2)} {tp+15*tw+30p} {vddl*bit(w16,2)}
+      {tp+16*tw-30p} {vddl*bit(w16,2)} {tp+16*tw+30p} {vddl*bit(w17,2)} {tp+17*tw-30p} {vddl*bit(w17,2)} {tp+17*tw+30p} {vddl*bit(w18,2)}
+      {tp+18*tw-30p} {vddl*bit(w18,2)} {tp+18*tw+30p} {vddl*bit(w19,2)} {tp+19*tw-30p} {vddl*bit(w19,2)} {tp+19*tw+30p} {vddl*bit(w20,2)}
+      {tp+20*tw-30p} {vddl*bit(w20,2)} {tp+20*tw+30p} {vddl*bit(w21,2)} {tp+21*tw-30p} {vddl*bit(w21,2)} {tp+21*tw+30p} {vddl*bit(w22,2)}
+      {tp+22*tw-30p} {vddl*bit(w22,2)} {tp+22*tw+30p} {vddl*bit(w23,2)} {tp+23*tw-30p} {vddl*bit(w23,2)} {tp+23*tw+30p} {vddl*bit(w24,2)}
+      {tp+24*tw-30p} {vddl*bit(w24,2)} {tp+24*tw+30p} {vddl*bit(w25,2)} {tp+25*tw-30p} {vddl*bit(w25,2)} {tp+25*tw+30p} {vddl*bit(w26,2)}
+      {tp+26*tw-30p} {vddl*bit(w26,2)} {tp+26*tw+30p} {vddl*bit(w27,2)} {tp+27*tw-30p} {vddl*bit(w27,2)} {tp+27*tw+30p} {vddl*bit(w28,2)}
+      {tp+28*tw-30p} {vddl*bit(w28,2)} {tp+28*tw+30p} {vddl*bit(w29,2)} {tp+29*tw-30p} {vddl*bit(w29,2)} {tp+29*tw+30p} {vddl*bit(w30,2)}
+      {tp+30*tw-30p} {vddl*bit(w30,2)} {tp+30*tw+30p} {vddl*bit(w31,2)})
VB3    b3 0 PWL(0 {vddl*bit(w0,3)}
+      {tp+0*tw-30p} {vddl*bit(w0,3)} {tp+0*tw+30p} {vddl*bit(w1,3)} {tp+1*tw-30p} {vddl*bit(w1,3)} {tp+1*tw+30p} {vddl*bit(w2,3)}
+      {tp+2*tw-30p} {vddl*bit(w2,3)} {tp+2*tw+30p} {vddl*bit(w3,3)} {tp+3*tw-30p} {vddl*bit(w3,3)} {tp+3*tw+30p} {vddl*bit(w4,3)}
+      {tp+4*tw-30p} {vddl*bit(w4,3)} {tp+4*tw+30p} {vddl*bit(w5,3)} {tp+5*tw-30p} {vddl*bit(w5,3)} {tp+5*tw+30p} {vddl*bit(w6,3)}
+      {tp+6*tw-30p} {vddl*bit(w6,3)} {tp+6*tw+30p} {vddl*bit(w7,3)} {tp+7*tw-30p} {vddl*bit(w7,3)} {tp+7*tw+30p} {vddl*bit(w8,3)}
+      {tp+8*tw-30p} {vddl*bit(w8,3)} {tp+8*tw+30p} {vddl*bit(w9,3)} {tp+9*tw-30p} {vddl*bit(w9,3)} {tp+9*tw+30p} {vddl*bit(w10,3)}
+      {tp+10*tw-30p} {vddl*bit(w10,3)} {tp+10*tw+30p} {vddl*bit(w11,3)} {tp+11*tw-30p} {vddl*bit(w11,3)} {tp+11*tw+30p} {vddl*bit(w12,3)}
+      {tp+12*tw-30p} {vddl*bit(w12,3)} {tp+12*tw+30p} {vddl*bit(w13,3)} {tp+13*tw-30p} {vddl*bit(w13,3)} {tp+13*tw+30p} {vddl*bit(w14,3)}
+      {tp+14*tw-30p} {vddl*bit(w14,3)} {tp+14*tw+30p} {vddl*bit(w15,3)} {tp+15*tw-30p} {vddl*bit(w15,3)} {tp+15*tw+30p} {vddl*bit(w16,3)}
+      {tp+16*tw-30p} {vddl*bit(w16,3)} {tp+16*tw+30p} {vddl*bit(w17,3)} {tp+17*tw-30p} {vddl*bit(w17,3)} {tp+17*tw+30p} {vddl*bit(w18,3)}
+      {tp+18*tw-30p} {vddl*bit(w18,3)} {tp+18*tw+30p} {vddl*bit(w19,3)} {tp+19*tw-30p} {vddl*bit(w19,3)} {tp+19*tw+30p} {vddl*bit(w20,3)}
+      {tp+20*tw-30p} {vddl*bit(w20,3)} {tp+20*tw+30p} {vddl*bit(w21,3)} {tp+21*tw-30p} {vddl*bit(w21,3)} {tp+21*tw+30p} {vddl*bit(w22,3)}
+      {tp+22*tw-30p} {vddl*bit(w22,3)} {tp+22*tw+30p} {vddl*bit(w23,3)} {tp+23*tw-30p} {vddl*bit(w23,3)} {tp+23*tw+30p} {vddl*bit(w24,3)}
+      {tp+24*tw-30p} {vddl*bit(w24,3)} {tp+24*tw+30p} {vddl*bit(w25,3)} {tp+25*tw-30p} {vddl*bit(w25,3)} {tp+25*tw+30p} {vddl*bit(w26,3)}
+      {tp+26*tw-30p} {vddl*bit(w26,3)} {tp+26*tw+30p} {vddl*bit(w27,3)} {tp+27*tw-30p} {vddl*bit(w27,3)} {tp+27*tw+30p} {vddl*bit(w28,3)}
+      {tp+28*tw-30p} {vddl*bit(w28,3)} {tp+28*tw+30p} {vddl*bit(w29,3)} {tp+29*tw-30p} {vddl*bit(w29,3)} {tp+29*tw+30p} {vddl*bit(w30,3)}
+      {tp+30*tw-30p} {vddl*bit(w30,3)} {tp+30*tw+30p} {vddl*bit(w31,3)})
VB4    b4 0 PWL(0 {vddl*bit(w0,4)}
+      {tp+0*tw-30p} {vddl*bit(w0,4)} {tp+0*tw+30p} {vddl*bit(w1,4)} {tp+1*tw-30p} {vddl*bit(w1,4)} {tp+1*tw+30p} {vddl*bit(w2,4)}
+      {tp+2*tw-30p} {vddl*bit(w2,4)} {tp+2*tw+30p} {vddl*bit(w3,4)} {tp+3*tw-30p} {vddl*bit(w3,4)} {tp+3*tw+30p} {vddl*bit(w4,4)}
+      {tp+4*tw-30p} {vddl*bit(w4,4)} {tp+4*tw+30p} {vddl*bit(w5,4)} {tp+5*tw-30p} {vddl*bit(w5,4)} {tp+5*tw+30p} {vddl*bit(w6,4)}
+      {tp+6*tw-30p} {vddl*bit(w6,4)} {tp+6*tw+30p} {vddl*bit(w7,4)} {tp+7*tw-30p} {vddl*bit(w7,4)} {tp+7*tw+30p} {vddl*bit(w8,4)}
+      {tp+8*tw-30p} {vddl*bit(w8,4)} {tp+8*tw+30p} {vddl*bit(w9,4)} {tp+9*tw-30p} {vddl*bit(w9,4)} {tp+9*tw+30p} {vddl*bit(w10,4)}
+      {tp+10*tw-30p} {vddl*bit(w10,4)} {tp+10*tw+30p} {vddl*bit(w11,4)} {tp+11*tw-30p} {vddl*bit(w11,4)} {tp+11*tw+30p} {vddl*bit(w12,4)}
+      {tp+12*tw-30p} {vddl*bit(w12,4)} {tp+12*tw+30p} {vddl*bit(w13,4)} {tp+13*tw-30p} {vddl*bit(w13,4)} {tp+13*tw+30p} {vddl*bit(w14,4)}
+      {tp+14*tw-30p} {vddl*bit(w14,4)} {tp+14*tw+30p} {vddl*bit(w15,4)} {tp+15*tw-30p} {vddl*bit(w15,4)} {tp+15*tw+30p} {vddl*bit(w16,4)}
+      {tp+16*tw-30p} {vddl*bit(w16,4)} {tp+16*tw+30p} {vddl*bit(w17,4)} {tp+17*tw-30p} {vddl*bit(w17,4)} {tp+17*tw+30p} {vddl*bit(w18,4)}
+      {tp+18*tw-30p} {vddl*bit(w18,4)} {tp+18*tw+30p} {vddl*bit(w19,4)} {tp+19*tw-30p} {vddl*bit(w19,4)} {tp+19*tw+30p} {vddl*bit(w20,4)}
+      {tp+20*tw-30p} {vddl*bit(w20,4)} {tp+20*tw+30p} {vddl*bit(w21,4)} {tp+21*tw-30p} {vddl*bit(w21,4)} {tp+21*tw+30p} {vddl*bit(w22,4)}
+      {tp+22*tw-30p} {vddl*bit(w22,4)} {tp+22*tw+30p} {vddl*bit(w23,4)} {tp+23*tw-30p} {vddl*bit(w23,4)} {tp+23*tw+30p} {vddl*bit(w24,4)}
+      {tp+24*tw-30p} {vddl*bit(w24,4)} {tp+24*tw+30p} {vddl*bit(w25,4)} {tp+25*tw-30p} {vddl*bit(w25,4)} {tp+25*tw+30p} {vddl*bit(w26,4)}
+      {tp+26*tw-30p} {vddl*bit(w26,4)} {tp+26*tw+30p} {vddl*bit(w27,4)} {tp+27*tw-30p} {vddl*bit(w27,4)} {tp+27*tw+30p} {vddl*bit(w28,4)}
+      {tp+28*tw-30p} {vddl*bit(w28,4)} {tp+28*tw+30p} {vddl*bit(w29,4)} {tp+29*tw-30p} {vddl*bit(w29,4)} {tp+29*tw+30p} {vddl*bit(w30,4)}
+      {tp+30*tw-30p} {vddl*bit(w30,4)} {tp+30*tw+30p} {vddl*bit(w31,4)})

* vp, one step at tp
VP     vp 0 PWL(0 {vlo} {tp-30p} {vlo} {tp+30p} {vhi})

* tail lines are static in this bench
VC1     c1     0 {code >= 1 ? vddl : 0}
VC2     c2     0 {code >= 2 ? vddl : 0}
VC3     c3     0 {code >= 3 ? vddl : 0}
VC4     c4     0 {code >= 4 ? vddl : 0}
VC5     c5     0 {code >= 5 ? vddl : 0}
VC6     c6     0 {code >= 6 ? vddl : 0}
VC7     c7     0 {code >= 7 ? vddl : 0}
VC8     c8     0 {code >= 8 ? vddl : 0}
VC9     c9     0 {code >= 9 ? vddl : 0}
VC10    c10    0 {code >= 10 ? vddl : 0}
VC11    c11    0 {code >= 11 ? vddl : 0}
VC12    c12    0 {code >= 12 ? vddl : 0}
VC13    c13    0 {code >= 13 ? vddl : 0}
VC14    c14    0 {code >= 14 ? vddl : 0}
VC15    c15    0 {code >= 15 ? vddl : 0}
VC16    c16    0 {code >= 16 ? vddl : 0}
VC17    c17    0 {code >= 17 ? vddl : 0}
VC18    c18    0 {code >= 18 ? vddl : 0}
VC19    c19    0 {code >= 19 ? vddl : 0}
VC20    c20    0 {code >= 20 ? vddl : 0}
VC21    c21    0 {code >= 21 ? vddl : 0}
VC22    c22    0 {code >= 22 ? vddl : 0}
VC23    c23    0 {code >= 23 ? vddl : 0}
VC24    c24    0 {code >= 24 ? vddl : 0}
VC25    c25    0 {code >= 25 ? vddl : 0}
VC26    c26    0 {code >= 26 ? vddl : 0}
VC27    c27    0 {code >= 27 ? vddl : 0}
VC28    c28    0 {code >= 28 ? vddl : 0}
VC29    c29    0 {code >= 29 ? vddl : 0}
VC30    c30    0 {code >= 30 ? vddl : 0}
VC31    c31    0 {code >= 31 ? vddl : 0}

* ------------------------------------------------------------------------------
* Ring and its loads
* ------------------------------------------------------------------------------

XRING  p0 n0 p1 n1 p2 n2 p3 n3 vp b0 b1 b2 b3 b4
+      c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+      ibgm ibring vddr vddl 0 ring_core

XAUX0  p0 n0 ap0 an0 ibaux0 vdda 0 aux_buf
XAUX1  p1 n1 ap1 an1 ibaux1 vdda 0 aux_buf
XAUX2  p2 n2 ap2 an2 ibaux2 vdda 0 aux_buf
XAUX3  p3 n3 ap3 an3 ibaux3 vdda 0 aux_buf

* divider on phase 0, as in the IP
XDIV   ap0 an0 dp dn ibdiv0 vdda 0 cml_div2

* The three dummies and the divider's own load are transistor copies of the
* cml_div2 input (two followers, their 0.3 mA sinks, the clock-pair bases).
XQDP1  vdda ap1 edp1 0 npn13G2 Nx=1
XQDN1  vdda an1 edn1 0 npn13G2 Nx=1
XMDP1  edp1 gd1 0 0 sg13_hv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMDN1  edn1 gd1 0 0 sg13_hv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMDG1  gd1 gd1 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
IDG1   vdda gd1 100u
XQCA1  vdda edp1 cte1 0 npn13G2 Nx=1
XQCB1  vdda edn1 cte1 0 npn13G2 Nx=1
XQCC1  vdda edp1 cte1 0 npn13G2 Nx=1
XQCD1  vdda edn1 cte1 0 npn13G2 Nx=1
XMCT1  cte1 gd1 0 0 sg13_hv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
CWD1P  edp1 0 6f
CWD1N  edn1 0 6f
XQDP2  vdda ap2 edp2 0 npn13G2 Nx=1
XQDN2  vdda an2 edn2 0 npn13G2 Nx=1
XMDP2  edp2 gd2 0 0 sg13_hv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMDN2  edn2 gd2 0 0 sg13_hv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMDG2  gd2 gd2 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
IDG2   vdda gd2 100u
XQCA2  vdda edp2 cte2 0 npn13G2 Nx=1
XQCB2  vdda edn2 cte2 0 npn13G2 Nx=1
XQCC2  vdda edp2 cte2 0 npn13G2 Nx=1
XQCD2  vdda edn2 cte2 0 npn13G2 Nx=1
XMCT2  cte2 gd2 0 0 sg13_hv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
CWD2P  edp2 0 6f
CWD2N  edn2 0 6f
XQDP3  vdda ap3 edp3 0 npn13G2 Nx=1
XQDN3  vdda an3 edn3 0 npn13G2 Nx=1
XMDP3  edp3 gd3 0 0 sg13_hv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMDN3  edn3 gd3 0 0 sg13_hv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMDG3  gd3 gd3 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
IDG3   vdda gd3 100u
XQCA3  vdda edp3 cte3 0 npn13G2 Nx=1
XQCB3  vdda edn3 cte3 0 npn13G2 Nx=1
XQCC3  vdda edp3 cte3 0 npn13G2 Nx=1
XQCD3  vdda edn3 cte3 0 npn13G2 Nx=1
XMCT3  cte3 gd3 0 0 sg13_hv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
CWD3P  edp3 0 6f
CWD3N  edn3 0 6f
XQDPd  vdda dp edpd 0 npn13G2 Nx=1
XQDNd  vdda dn ednd 0 npn13G2 Nx=1
XMDPd  edpd gdd 0 0 sg13_hv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMDNd  ednd gdd 0 0 sg13_hv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMDGd  gdd gdd 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
IDGd   vdda gdd 100u
XQCAd  vdda edpd cted 0 npn13G2 Nx=1
XQCBd  vdda ednd cted 0 npn13G2 Nx=1
XQCCd  vdda edpd cted 0 npn13G2 Nx=1
XQCDd  vdda ednd cted 0 npn13G2 Nx=1
XMCTd  cted gdd 0 0 sg13_hv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
CWDdP  edpd 0 6f
CWDdN  ednd 0 6f

* Every ring phase also drives a spine driver. Its input stage is copied here
* from spine_drv (followers on a 248 ohm collector rail, 0.5 mA sinks, RLIM,
* 150 fF coupling into a 4.9 kohm bias), with 50 fF standing in for the
* pre-driver bases and no line.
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

* Frequencies come from whole periods of v(p0) - v(n0): eight at the end of a
* pre-roll, two in each band window after {settle} of it. The step is capped at
* 3 ps: at 4 ps the divider's VBIC stepping stalled at the first band step at
* tt and ss, as in the divider bench.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option warn=1

let nwin = 32
let tw = 2.4e-9
let settle = 0.5e-9
let fcode3 = vector(nwin)
let fcode27 = vector(nwin)

* Results are made here, before the first analysis, so that they live in the
* const plot and stay visible after later transients open their own plots.
let lowf = 0
let highf = 0
let overlap = 0
let dfcell = 0
let best = 0
let err = 0
let flo = 0
let fhi = 0
let kvp = 0
let bandf = 0
let fcold = 0
let fhot = 0
let drift = 0

* Run 1: code 27, 40 ns at band 31 from the kick (start-up, top of the range,
* every HBT's Vce), then bands 30 down to 0
alterparam code = 27
alterparam tp = 40n
alterparam w0=31
alterparam w1=30
alterparam w2=29
alterparam w3=28
alterparam w4=27
alterparam w5=26
alterparam w6=25
alterparam w7=24
alterparam w8=23
alterparam w9=22
alterparam w10=21
alterparam w11=20
alterparam w12=19
alterparam w13=18
alterparam w14=17
alterparam w15=16
alterparam w16=15
alterparam w17=14
alterparam w18=13
alterparam w19=12
alterparam w20=11
alterparam w21=10
alterparam w22=9
alterparam w23=8
alterparam w24=7
alterparam w25=6
alterparam w26=5
alterparam w27=4
alterparam w28=3
alterparam w29=2
alterparam w30=1
alterparam w31=0
reset
tran 3p 114.7n
let ta = -1
let tb = -1
meas tran ta when v(p0)=v(n0) rise=1 td=35.5n
meas tran tb when v(p0)=v(n0) rise=9 td=35.5n
if (ta < 0) or (tb <= ta) or (tb > 40n)
  echo "osc: no clean oscillation at the end of the pre-roll at band 31"
  quit 1
end
let fcode27[31] = 8 / (tb - ta)
let k = 1
while k < nwin
  let b = nwin - 1 - k
  let tdelay = 40e-9 + (k - 1) * tw + settle
  let ta = -1
  let tb = -1
  meas tran ta when v(p0)=v(n0) rise=1 td=$&tdelay
  meas tran tb when v(p0)=v(n0) rise=3 td=$&tdelay
  if (ta < 0) or (tb <= ta) or (tb > 40e-9 + k * tw)
    echo "osc: no clean oscillation in window $&k"
    quit 1
  end
  let fcode27[b] = 2 / (tb - ta)
  let k = k + 1
end
echo "preroll_s 40e-9" > osc_start.txt
wrdata osc_start.dat v(vddr) v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(xring.tail0) v(xring.tail1) v(xring.tail2) v(xring.tail3) v(xring.fp0) v(xring.fn0) v(xring.fp1) v(xring.fn1) v(xring.fp2) v(xring.fn2) v(xring.fp3) v(xring.fn3)

* Run 2: code 3, 18 ns at band 0, then bands 1 up to 31
alterparam code = 3
alterparam tp = 18n
alterparam w0=0
alterparam w1=1
alterparam w2=2
alterparam w3=3
alterparam w4=4
alterparam w5=5
alterparam w6=6
alterparam w7=7
alterparam w8=8
alterparam w9=9
alterparam w10=10
alterparam w11=11
alterparam w12=12
alterparam w13=13
alterparam w14=14
alterparam w15=15
alterparam w16=16
alterparam w17=17
alterparam w18=18
alterparam w19=19
alterparam w20=20
alterparam w21=21
alterparam w22=22
alterparam w23=23
alterparam w24=24
alterparam w25=25
alterparam w26=26
alterparam w27=27
alterparam w28=28
alterparam w29=29
alterparam w30=30
alterparam w31=31
reset
tran 3p 92.7n
let ta = -1
let tb = -1
meas tran ta when v(p0)=v(n0) rise=1 td=12.5n
meas tran tb when v(p0)=v(n0) rise=9 td=12.5n
if (ta < 0) or (tb <= ta) or (tb > 18n)
  echo "osc: no clean oscillation at the end of the pre-roll at band 0"
  quit 1
end
let fcode3[0] = 8 / (tb - ta)
let k = 1
while k < nwin
  let b = k
  let tdelay = 18e-9 + (k - 1) * tw + settle
  let ta = -1
  let tb = -1
  meas tran ta when v(p0)=v(n0) rise=1 td=$&tdelay
  meas tran tb when v(p0)=v(n0) rise=3 td=$&tdelay
  if (ta < 0) or (tb <= ta) or (tb > 18e-9 + k * tw)
    echo "osc: no clean oscillation in window $&k"
    quit 1
  end
  let fcode3[b] = 2 / (tb - ta)
  let k = k + 1
end

* range, overlap and step per cell
let lowf = fcode3[0] / 1e9
let highf = fcode27[nwin - 1] / 1e9
let overlap = 1e3
let dfcell = 0
let w = 0
while w < nwin
  let span = fcode27[w] - fcode3[w]
  if span <= 0
    echo "osc: band $&w does not rise with the tail code"
    quit 1
  end
  if span / 24 > dfcell
    let dfcell = span / 24
  end
  if w < nwin - 1
    let spannext = fcode27[w + 1] - fcode3[w + 1]
    let narrow = span
    if spannext < span
      let narrow = spannext
    end
    let share = 100 * (fcode27[w] - fcode3[w + 1]) / narrow
    if share < overlap
      let overlap = share
    end
  end
  let w = w + 1
end
let dfcell = dfcell / 1e6

* preset: the band whose code-15 estimate lies nearest 3.2 GHz
let best = 0
let err = 1e12
let w = 0
while w < nwin
  let fmid = sqrt(fcode3[w] * fcode27[w])
  if abs(fmid - 3.2e9) < err
    let err = abs(fmid - 3.2e9)
    let best = w
  end
  let w = w + 1
end

* Run 3: Kvp at the preset band and code 15, vp 1.15 V for 16 ns, then 1.35 V,
* read 5 ns after the step
alterparam code = 15
alterparam tp = 16n
alterparam vlo = 1.15
alterparam vhi = 1.35
alterparam w0 = $&best
alterparam w1 = $&best
alterparam w2 = $&best
alterparam w3 = $&best
alterparam w4 = $&best
alterparam w5 = $&best
alterparam w6 = $&best
alterparam w7 = $&best
alterparam w8 = $&best
alterparam w9 = $&best
alterparam w10 = $&best
alterparam w11 = $&best
alterparam w12 = $&best
alterparam w13 = $&best
alterparam w14 = $&best
alterparam w15 = $&best
alterparam w16 = $&best
alterparam w17 = $&best
alterparam w18 = $&best
alterparam w19 = $&best
alterparam w20 = $&best
alterparam w21 = $&best
alterparam w22 = $&best
alterparam w23 = $&best
alterparam w24 = $&best
alterparam w25 = $&best
alterparam w26 = $&best
alterparam w27 = $&best
alterparam w28 = $&best
alterparam w29 = $&best
alterparam w30 = $&best
alterparam w31 = $&best
reset
tran 3p 24.5n
let ta = -1
let tb = -1
meas tran ta when v(p0)=v(n0) rise=1 td=11.5n
meas tran tb when v(p0)=v(n0) rise=9 td=11.5n
if (ta < 0) or (tb <= ta) or (tb > 16n)
  echo "osc: no clean oscillation at vp = 1.15 V"
  quit 1
end
let flo = 8 / (tb - ta)
let ta = -1
let tb = -1
meas tran ta when v(p0)=v(n0) rise=1 td=21n
meas tran tb when v(p0)=v(n0) rise=9 td=21n
if (ta < 0) or (tb <= ta) or (tb > 24.5n)
  echo "osc: no clean oscillation at vp = 1.35 V"
  quit 1
end
let fhi = 8 / (tb - ta)
let kvp = (fhi - flo) / 0.2 / 1e9
let bandf = (fhi + flo) / 2 / 1e9

* Runs 4 and 5: drift at the preset band, code 15 and vp 1.25 V, -40 and 125 C
alterparam vlo = 1.25
alterparam vhi = 1.25
reset
option temp = -40
tran 3p 16n
let ta = -1
let tb = -1
meas tran ta when v(p0)=v(n0) rise=1 td=11.5n
meas tran tb when v(p0)=v(n0) rise=9 td=11.5n
if (ta < 0) or (tb <= ta) or (tb > 16n)
  echo "osc: no clean oscillation at -40 C"
  quit 1
end
let fcold = 8 / (tb - ta)
reset
option temp = 125
tran 3p 16n
let ta = -1
let tb = -1
meas tran ta when v(p0)=v(n0) rise=1 td=11.5n
meas tran tb when v(p0)=v(n0) rise=9 td=11.5n
if (ta < 0) or (tb <= ta) or (tb > 16n)
  echo "osc: no clean oscillation at 125 C"
  quit 1
end
let fhot = 8 / (tb - ta)
let drift = abs(fhot - fcold) / ((fhot + fcold) / 2) / 165 * 1e6

echo "low_ghz = $&lowf"
echo "high_ghz = $&highf"
echo "overlap_pct = $&overlap"
echo "kvp_ghz_per_v = $&kvp"
echo "df_cell_mhz = $&dfcell"
echo "drift_ppm_per_k = $&drift"
echo "preset_band_3g2 = $&best"
echo "preset_f_ghz = $&bandf"
rusage all
.endc

.end
