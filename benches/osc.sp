* osc: ring_core tuning curves, gain and drift with its buffers and loads
* ==============================================================================
* osc.sp                   ring_core tuning curves, Kvp and drift
* ==============================================================================

* ------------------------------------------------------------------------------
* Sweep parameters
* ------------------------------------------------------------------------------

* The band bits step through one band a window, so one transient gives a whole
* tuning curve at a fixed tail code. The code itself settles behind the 1.5 MHz
* mirror filter, so it is set once a run.
.param code  = 15
.param w0=0 w1=1 w2=2 w3=3 w4=4 w5=5 w6=6 w7=7 w8=8 w9=9 w10=10 w11=11 w12=12 w13=13 w14=14 w15=15 w16=16 w17=17 w18=18 w19=19 w20=20 w21=21 w22=22 w23=23 w24=24 w25=25 w26=26 w27=27 w28=28 w29=29 w30=30 w31=31
.param v0=1.25 v1=1.25 v2=1.25 v3=1.25 v4=1.25 v5=1.25 v6=1.25 v7=1.25 v8=1.25 v9=1.25 v10=1.25 v11=1.25 v12=1.25 v13=1.25 v14=1.25 v15=1.25 v16=1.25 v17=1.25 v18=1.25 v19=1.25 v20=1.25 v21=1.25 v22=1.25 v23=1.25 v24=1.25 v25=1.25 v26=1.25 v27=1.25 v28=1.25 v29=1.25 v30=1.25 v31=1.25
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

VB0    b0 0 PWL(0 {vddl*bit(w0,0)} 3.87n {vddl*bit(w0,0)} 3.93n {vddl*bit(w1,0)}
+      6.27n {vddl*bit(w1,0)} 6.33n {vddl*bit(w2,0)} 8.67n {vddl*bit(w2,0)} 8.73n {vddl*bit(w3,0)}
+      11.07n {vddl*bit(w3,0)} 11.13n {vddl*bit(w4,0)} 13.47n {vddl*bit(w4,0)} 13.53n {vddl*bit(w5,0)}
+      15.87n {vddl*bit(w5,0)} 15.93n {vddl*bit(w6,0)} 18.27n {vddl*bit(w6,0)} 18.33n {vddl*bit(w7,0)}
+      20.67n {vddl*bit(w7,0)} 20.73n {vddl*bit(w8,0)} 23.07n {vddl*bit(w8,0)} 23.13n {vddl*bit(w9,0)}
+      25.47n {vddl*bit(w9,0)} 25.53n {vddl*bit(w10,0)} 27.87n {vddl*bit(w10,0)} 27.93n {vddl*bit(w11,0)}
+      30.27n {vddl*bit(w11,0)} 30.33n {vddl*bit(w12,0)} 32.67n {vddl*bit(w12,0)} 32.73n {vddl*bit(w13,0)}
+      35.07n {vddl*bit(w13,0)} 35.13n {vddl*bit(w14,0)} 37.47n {vddl*bit(w14,0)} 37.53n {vddl*bit(w15,0)}
+      39.87n {vddl*bit(w15,0)} 39.93n {vddl*bit(w16,0)} 42.27n {vddl*bit(w16,0)} 42.33n {vddl*bit(w17,0)}
+      44.67n {vddl*bit(w17,0)} 44.73n {vddl*bit(w18,0)} 47.07n {vddl*bit(w18,0)} 47.13n {vddl*bit(w19,0)}
+      49.47n {vddl*bit(w19,0)} 49.53n {vddl*bit(w20,0)} 51.87n {vddl*bit(w20,0)} 51.93n {vddl*bit(w21,0)}
+      54.27n {vddl*bit(w21,0)} 54.33n {vddl*bit(w22,0)} 56.67n {vddl*bit(w22,0)} 56.73n {vddl*bit(w23,0)}
+      59.07n {vddl*bit(w23,0)} 59.13n {vddl*bit(w24,0)} 61.47n {vddl*bit(w24,0)} 61.53n {vddl*bit(w25,0)}
+      63.87n {vddl*bit(w25,0)} 63.93n {vddl*bit(w26,0)} 66.27n {vddl*bit(w26,0)} 66.33n {vddl*bit(w27,0)}
+      68.67n {vddl*bit(w27,0)} 68.73n {vddl*bit(w28,0)} 71.07n {vddl*bit(w28,0)} 71.13n {vddl*bit(w29,0)}
+      73.47n {vddl*bit(w29,0)} 73.53n {vddl*bit(w30,0)} 75.87n {vddl*bit(w30,0)} 75.93n {vddl*bit(w31,0)}
+      )
VB1    b1 0 PWL(0 {vddl*bit(w0,1)} 3.87n {vddl*bit(w0,1)} 3.93n {vddl*bit(w1,1)}
+      6.27n {vddl*bit(w1,1)} 6.33n {vddl*bit(w2,1)} 8.67n {vddl*bit(w2,1)} 8.73n {vddl*bit(w3,1)}
+      11.07n {vddl*bit(w3,1)} 11.13n {vddl*bit(w4,1)} 13.47n {vddl*bit(w4,1)} 13.53n {vddl*bit(w5,1)}
+      15.87n {vddl*bit(w5,1)} 15.93n {vddl*bit(w6,1)} 18.27n {vddl*bit(w6,1)} 18.33n {vddl*bit(w7,1)}
+      20.67n {vddl*bit(w7,1)} 20.73n {vddl*bit(w8,1)} 23.07n {vddl*bit(w8,1)} 23.13n {vddl*bit(w9,1)}
+      25.47n {vddl*bit(w9,1)} 25.53n {vddl*bit(w10,1)} 27.87n {vddl*bit(w10,1)} 27.93n {vddl*bit(w11,1)}
+      30.27n {vddl*bit(w11,1)} 30.33n {vddl*bit(w12,1)} 32.67n {vddl*bit(w12,1)} 32.73n {vddl*bit(w13,1)}
+      35.07n {vddl*bit(w13,1)} 35.13n {vddl*bit(w14,1)} 37.47n {vddl*bit(w14,1)} 37.53n {vddl*bit(w15,1)}
+      39.87n {vddl*bit(w15,1)} 39.93n {vddl*bit(w16,1)} 42.27n {vddl*bit(w16,1)} 42.33n {vddl*bit(w17,1)}
+      44.67n {vddl*bit(w17,1)} 44.73n {vddl*bit(w18,1)} 47.07n {vddl*bit(w18,1)} 47.13n {vddl*bit(w19,1)}
+      49.47n {vddl*bit(w19,1)} 49.53n {vddl*bit(w20,1)} 51.87n {vddl*bit(w20,1)} 51.93n {vddl*bit(w21,1)}
+      54.27n {vddl*bit(w21,1)} 54.33n {vddl*bit(w22,1)} 56.67n {vddl*bit(w22,1)} 56.73n {vddl*bit(w23,1)}
+      59.07n {vddl*bit(w23,1)} 59.13n {vddl*bit(w24,1)} 61.47n {vddl*bit(w24,1)} 61.53n {vddl*bit(w25,1)}
+      63.87n {vddl*bit(w25,1)} 63.93n {vddl*bit(w26,1)} 66.27n {vddl*bit(w26,1)} 66.33n {vddl*bit(w27,1)}
+      68.67n {vddl*bit(w27,1)} 68.73n {vddl*bit(w28,1)} 71.07n {vddl*bit(w28,1)} 71.13n {vddl*bit(w29,1)}
+      73.47n {vddl*bit(w29,1)} 73.53n {vddl*bit(w30,1)} 75.87n {vddl*bit(w30,1)} 75.93n {vddl*bit(w31,1)}
+      )
VB2    b2 0 PWL(0 {vddl*bit(w0,2)} 3.87n {vddl*bit(w0,2)} 3.93n {vddl*bit(w1,2)}
+      6.27n {vddl*bit(w1,2)} 6.33n {vddl*bit(w2,2)} 8.67n {vddl*bit(w2,2)} 8.73n {vddl*bit(w3,2)}
+      11.07n {vddl*bit(w3,2)} 11.13n {vddl*bit(w4,2)} 13.47n {vddl*bit(w4,2)} 13.53n {vddl*bit(w5,2)}
+      15.87n {vddl*bit(w5,2)} 15.93n {vddl*bit(w6,2)} 18.27n {vddl*bit(w6,2)} 18.33n {vddl*bit(w7,2)}
+      20.67n {vddl*bit(w7,2)} 20.73n {vddl*bit(w8,2)} 23.07n {vddl*bit(w8,2)} 23.13n {vddl*bit(w9,2)}
+      25.47n {vddl*bit(w9,2)} 25.53n {vddl*bit(w10,2)} 27.87n {vddl*bit(w10,2)} 27.93n {vddl*bit(w11,2)}
+      30.27n {vddl*bit(w11,2)} 30.33n {vddl*bit(w12,2)} 32.67n {vddl*bit(w12,2)} 32.73n {vddl*bit(w13,2)}
+      35.07n {vddl*bit(w13,2)} 35.13n {vddl*bit(w14,2)} 37.47n {vddl*bit(w14,2)} 37.53n {vddl*bit(w15,2)}
+      39.87n {vddl*bit(w15,2)} 39.93n {vddl*bit(w16,2)} 42.27n {vddl*bit(w16,2)} 42.33n {vddl*bit(w17,2)}
+      44.67n {vddl*bit(w17,2)} 44.73n {vddl*bit(w18,2)} 47.07n {vddl*bit(w18,2)} 47.13n {vddl*bit(w19,2)}
+      49.47n {vddl*bit(w19,2)} 49.53n {vddl*bit(w20,2)} 51.87n {vddl*bit(w20,2)} 51.93n {vddl*bit(w21,2)}
+      54.27n {vddl*bit(w21,2)} 54.33n {vddl*bit(w22,2)} 56.67n {vddl*bit(w22,2)} 56.73n {vddl*bit(w23,2)}
+      59.07n {vddl*bit(w23,2)} 59.13n {vddl*bit(w24,2)} 61.47n {vddl*bit(w24,2)} 61.53n {vddl*bit(w25,2)}
+      63.87n {vddl*bit(w25,2)} 63.93n {vddl*bit(w26,2)} 66.27n {vddl*bit(w26,2)} 66.33n {vddl*bit(w27,2)}
+      68.67n {vddl*bit(w27,2)} 68.73n {vddl*bit(w28,2)} 71.07n {vddl*bit(w28,2)} 71.13n {vddl*bit(w29,2)}
+      73.47n {vddl*bit(w29,2)} 73.53n {vddl*bit(w30,2)} 75.87n {vddl*bit(w30,2)} 75.93n {vddl*bit(w31,2)}
+      )
VB3    b3 0 PWL(0 {vddl*bit(w0,3)} 3.87n {vddl*bit(w0,3)} 3.93n {vddl*bit(w1,3)}
+      6.27n {vddl*bit(w1,3)} 6.33n {vddl*bit(w2,3)} 8.67n {vddl*bit(w2,3)} 8.73n {vddl*bit(w3,3)}
+      11.07n {vddl*bit(w3,3)} 11.13n {vddl*bit(w4,3)} 13.47n {vddl*bit(w4,3)} 13.53n {vddl*bit(w5,3)}
+      15.87n {vddl*bit(w5,3)} 15.93n {vddl*bit(w6,3)} 18.27n {vddl*bit(w6,3)} 18.33n {vddl*bit(w7,3)}
+      20.67n {vddl*bit(w7,3)} 20.73n {vddl*bit(w8,3)} 23.07n {vddl*bit(w8,3)} 23.13n {vddl*bit(w9,3)}
+      25.47n {vddl*bit(w9,3)} 25.53n {vddl*bit(w10,3)} 27.87n {vddl*bit(w10,3)} 27.93n {vddl*bit(w11,3)}
+      30.27n {vddl*bit(w11,3)} 30.33n {vddl*bit(w12,3)} 32.67n {vddl*bit(w12,3)} 32.73n {vddl*bit(w13,3)}
+      35.07n {vddl*bit(w13,3)} 35.13n {vddl*bit(w14,3)} 37.47n {vddl*bit(w14,3)} 37.53n {vddl*bit(w15,3)}
+      39.87n {vddl*bit(w15,3)} 39.93n {vddl*bit(w16,3)} 42.27n {vddl*bit(w16,3)} 42.33n {vddl*bit(w17,3)}
+      44.67n {vddl*bit(w17,3)} 44.73n {vddl*bit(w18,3)} 47.07n {vddl*bit(w18,3)} 47.13n {vddl*bit(w19,3)}
+      49.47n {vddl*bit(w19,3)} 49.53n {vddl*bit(w20,3)} 51.87n {vddl*bit(w20,3)} 51.93n {vddl*bit(w21,3)}
+      54.27n {vddl*bit(w21,3)} 54.33n {vddl*bit(w22,3)} 56.67n {vddl*bit(w22,3)} 56.73n {vddl*bit(w23,3)}
+      59.07n {vddl*bit(w23,3)} 59.13n {vddl*bit(w24,3)} 61.47n {vddl*bit(w24,3)} 61.53n {vddl*bit(w25,3)}
+      63.87n {vddl*bit(w25,3)} 63.93n {vddl*bit(w26,3)} 66.27n {vddl*bit(w26,3)} 66.33n {vddl*bit(w27,3)}
+      68.67n {vddl*bit(w27,3)} 68.73n {vddl*bit(w28,3)} 71.07n {vddl*bit(w28,3)} 71.13n {vddl*bit(w29,3)}
+      73.47n {vddl*bit(w29,3)} 73.53n {vddl*bit(w30,3)} 75.87n {vddl*bit(w30,3)} 75.93n {vddl*bit(w31,3)}
+      )
VB4    b4 0 PWL(0 {vddl*bit(w0,4)} 3.87n {vddl*bit(w0,4)} 3.93n {vddl*bit(w1,4)}
+      6.27n {vddl*bit(w1,4)} 6.33n {vddl*bit(w2,4)} 8.67n {vddl*bit(w2,4)} 8.73n {vddl*bit(w3,4)}
+      11.07n {vddl*bit(w3,4)} 11.13n {vddl*bit(w4,4)} 13.47n {vddl*bit(w4,4)} 13.53n {vddl*bit(w5,4)}
+      15.87n {vddl*bit(w5,4)} 15.93n {vddl*bit(w6,4)} 18.27n {vddl*bit(w6,4)} 18.33n {vddl*bit(w7,4)}
+      20.67n {vddl*bit(w7,4)} 20.73n {vddl*bit(w8,4)} 23.07n {vddl*bit(w8,4)} 23.13n {vddl*bit(w9,4)}
+      25.47n {vddl*bit(w9,4)} 25.53n {vddl*bit(w10,4)} 27.87n {vddl*bit(w10,4)} 27.93n {vddl*bit(w11,4)}
+      30.27n {vddl*bit(w11,4)} 30.33n {vddl*bit(w12,4)} 32.67n {vddl*bit(w12,4)} 32.73n {vddl*bit(w13,4)}
+      35.07n {vddl*bit(w13,4)} 35.13n {vddl*bit(w14,4)} 37.47n {vddl*bit(w14,4)} 37.53n {vddl*bit(w15,4)}
+      39.87n {vddl*bit(w15,4)} 39.93n {vddl*bit(w16,4)} 42.27n {vddl*bit(w16,4)} 42.33n {vddl*bit(w17,4)}
+      44.67n {vddl*bit(w17,4)} 44.73n {vddl*bit(w18,4)} 47.07n {vddl*bit(w18,4)} 47.13n {vddl*bit(w19,4)}
+      49.47n {vddl*bit(w19,4)} 49.53n {vddl*bit(w20,4)} 51.87n {vddl*bit(w20,4)} 51.93n {vddl*bit(w21,4)}
+      54.27n {vddl*bit(w21,4)} 54.33n {vddl*bit(w22,4)} 56.67n {vddl*bit(w22,4)} 56.73n {vddl*bit(w23,4)}
+      59.07n {vddl*bit(w23,4)} 59.13n {vddl*bit(w24,4)} 61.47n {vddl*bit(w24,4)} 61.53n {vddl*bit(w25,4)}
+      63.87n {vddl*bit(w25,4)} 63.93n {vddl*bit(w26,4)} 66.27n {vddl*bit(w26,4)} 66.33n {vddl*bit(w27,4)}
+      68.67n {vddl*bit(w27,4)} 68.73n {vddl*bit(w28,4)} 71.07n {vddl*bit(w28,4)} 71.13n {vddl*bit(w29,4)}
+      73.47n {vddl*bit(w29,4)} 73.53n {vddl*bit(w30,4)} 75.87n {vddl*bit(w30,4)} 75.93n {vddl*bit(w31,4)}
+      )

* vp per window
VP     vp 0 PWL(0 {v0} 3.87n {v0} 3.93n {v1}
+      6.27n {v1} 6.33n {v2} 8.67n {v2} 8.73n {v3}
+      11.07n {v3} 11.13n {v4} 13.47n {v4} 13.53n {v5}
+      15.87n {v5} 15.93n {v6} 18.27n {v6} 18.33n {v7}
+      20.67n {v7} 20.73n {v8} 23.07n {v8} 23.13n {v9}
+      25.47n {v9} 25.53n {v10} 27.87n {v10} 27.93n {v11}
+      30.27n {v11} 30.33n {v12} 32.67n {v12} 32.73n {v13}
+      35.07n {v13} 35.13n {v14} 37.47n {v14} 37.53n {v15}
+      39.87n {v15} 39.93n {v16} 42.27n {v16} 42.33n {v17}
+      44.67n {v17} 44.73n {v18} 47.07n {v18} 47.13n {v19}
+      49.47n {v19} 49.53n {v20} 51.87n {v20} 51.93n {v21}
+      54.27n {v21} 54.33n {v22} 56.67n {v22} 56.73n {v23}
+      59.07n {v23} 59.13n {v24} 61.47n {v24} 61.53n {v25}
+      63.87n {v25} 63.93n {v26} 66.27n {v26} 66.33n {v27}
+      68.67n {v27} 68.73n {v28} 71.07n {v28} 71.13n {v29}
+      73.47n {v29} 73.53n {v30} 75.87n {v30} 75.93n {v31}
+      )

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

.control
set num_threads=1

let period = 2.4e-9
let start = 1.5e-9
let settle = 0.5e-9
let nwin = 32
let fcode3 = vector(nwin)
let fcode27 = vector(nwin)
let fwin = vector(nwin)

* Results are made here, before the first analysis, so that they live in the
* const plot and stay visible after later transients open their own plots.
let lowf = 0
let highf = 0
let overlap = 0
let dfcell = 0
let best = 0
let err = 0
let first = 0
let cand0 = 0
let cand1 = 0
let cand2 = 0
let bestband = 0
let bandf = 0
let kvp = 0
let fcold = 0
let fhot = 0
let drift = 0

* one window's frequency into fwin[w], or stop
* tuning curve at code 3
alterparam code = 3
reset
tran 4p 78.3n
let w = 0
while w < 32
  let tdelay = start + w * period + settle
  if w = 0
    let tdelay = start - 0.3e-9
  end
  let ta = -1
  let tb = -1
  meas tran ta when v(p0)=v(n0) rise=1 td=$&tdelay
  meas tran tb when v(p0)=v(n0) rise=3 td=$&tdelay
  if (ta < 0) or (tb <= ta) or (tb > start + (w + 1) * period)
    echo "osc: no clean oscillation in window $&w"
    quit 1
  end
  let fwin[w] = 2 / (tb - ta)
  let w = w + 1
end
let fcode3 = fwin

* tuning curve at code 27
alterparam code = 27
reset
tran 4p 78.3n
let w = 0
while w < 32
  let tdelay = start + w * period + settle
  if w = 0
    let tdelay = start - 0.3e-9
  end
  let ta = -1
  let tb = -1
  meas tran ta when v(p0)=v(n0) rise=1 td=$&tdelay
  meas tran tb when v(p0)=v(n0) rise=3 td=$&tdelay
  if (ta < 0) or (tb <= ta) or (tb > start + (w + 1) * period)
    echo "osc: no clean oscillation in window $&w"
    quit 1
  end
  let fwin[w] = 2 / (tb - ta)
  let w = w + 1
end
let fcode27 = fwin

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

* preset: three bands around the code-15 estimate nearest 3.2 GHz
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
let first = best - 1
if first < 0
  let first = 0
end
if first > nwin - 3
  let first = nwin - 3
end
let cand0 = first
let cand1 = first + 1
let cand2 = first + 2
* Kvp on the middle candidate, vp 0.1 V either side of 1.25 V
alterparam code = 15
alterparam w0 = $&cand0
alterparam w1 = $&cand1
alterparam w2 = $&cand2
alterparam w3 = $&cand1
alterparam w4 = $&cand1
alterparam v3 = 1.15
alterparam v4 = 1.35
reset
tran 4p 13.5n
let settle = 1.2e-9
let w = 0
while w < 5
  let tdelay = start + w * period + settle
  if w = 0
    let tdelay = start - 0.3e-9
  end
  let ta = -1
  let tb = -1
  meas tran ta when v(p0)=v(n0) rise=1 td=$&tdelay
  meas tran tb when v(p0)=v(n0) rise=3 td=$&tdelay
  if (ta < 0) or (tb <= ta) or (tb > start + (w + 1) * period)
    echo "osc: no clean oscillation in window $&w"
    quit 1
  end
  let fwin[w] = 2 / (tb - ta)
  let w = w + 1
end
let settle = 0.5e-9
let kvp = (fwin[4] - fwin[3]) / 0.2 / 1e9
let bestband = cand0
let bandf = fwin[0]
let err = abs(fwin[0] - 3.2e9)
if abs(fwin[1] - 3.2e9) < err
  let bestband = cand1
  let bandf = fwin[1]
  let err = abs(fwin[1] - 3.2e9)
end
if abs(fwin[2] - 3.2e9) < err
  let bestband = cand2
  let bandf = fwin[2]
end
let bandf = bandf / 1e9

* drift at the preset band and code 15, -40 to 125 C
alterparam w0 = $&bestband
alterparam v3 = 1.25
alterparam v4 = 1.25
reset
option temp = -40
tran 4p 3.9n
let w = 0
while w < 1
  let tdelay = start + w * period + settle
  if w = 0
    let tdelay = start - 0.3e-9
  end
  let ta = -1
  let tb = -1
  meas tran ta when v(p0)=v(n0) rise=1 td=$&tdelay
  meas tran tb when v(p0)=v(n0) rise=3 td=$&tdelay
  if (ta < 0) or (tb <= ta) or (tb > start + (w + 1) * period)
    echo "osc: no clean oscillation in window $&w"
    quit 1
  end
  let fwin[w] = 2 / (tb - ta)
  let w = w + 1
end
let fcold = fwin[0]
reset
option temp = 125
tran 4p 3.9n
let w = 0
while w < 1
  let tdelay = start + w * period + settle
  if w = 0
    let tdelay = start - 0.3e-9
  end
  let ta = -1
  let tb = -1
  meas tran ta when v(p0)=v(n0) rise=1 td=$&tdelay
  meas tran tb when v(p0)=v(n0) rise=3 td=$&tdelay
  if (ta < 0) or (tb <= ta) or (tb > start + (w + 1) * period)
    echo "osc: no clean oscillation in window $&w"
    quit 1
  end
  let fwin[w] = 2 / (tb - ta)
  let w = w + 1
end
let fhot = fwin[0]
let drift = abs(fhot - fcold) / ((fhot + fcold) / 2) / 165 * 1e6

echo "low_ghz = $&lowf"
echo "high_ghz = $&highf"
echo "overlap_pct = $&overlap"
echo "kvp_ghz_per_v = $&kvp"
echo "df_cell_mhz = $&dfcell"
echo "drift_ppm_per_k = $&drift"
echo "preset_band_3g2 = $&bestband"
echo "preset_f_ghz = $&bandf"
.endc

.end
