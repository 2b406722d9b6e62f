* osc: ring_core range, overlap, gain, drift, tail pole, start-up and Vce with its buffers and loads
* ==============================================================================
* osc.sp                   ring_core tuning curves, Kvp, drift, tail pole
* ==============================================================================

* ------------------------------------------------------------------------------
* Run parameters
* ------------------------------------------------------------------------------

* Every run starts from the operating point with a kick. In a tuning-curve run
* (order 1 up from band 0, -1 down from band 31) the band bits step to the next
* band at e1 to e31, so one transient gives a whole curve at a fixed tail code.
* A run with order 0 holds band {held}. The edges, pre-rolls and step times are
* set from the control section, which also reads the windows from them. The
* tail code steps from code to newcode at tcode, and vp from vdd/2 to
* vdd/2 + vstep at tvp. ringon = 0 lowers the ring's supply to vddl, where
* the ring cannot oscillate but the DAC still steers into the summing node.
.param code = 15 newcode = 15 tcode = 1
.param order = 0 held = 0
.param vstep = 0 tvp = 1
.param ringon = 1
.param e1=1n e2=2n e3=3n e4=4n e5=5n e6=6n e7=7n e8=8n e9=9n e10=10n e11=11n e12=12n e13=13n e14=14n e15=15n
+ e16=16n e17=17n e18=18n e19=19n e20=20n e21=21n e22=22n e23=23n e24=24n e25=25n e26=26n e27=27n e28=28n e29=29n e30=30n e31=31n
.func bit(x, j) = floor(x / pow(2, j)) - 2 * floor(x / pow(2, j + 1))
.func band(k) = order > 0 ? k : (order < 0 ? 31 - k : held)
.option klu

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDDA   vdda 0 {vdd}
VRING  vddr 0 {ringon > 0 ? vdd : vddl}
VDDL   vddl 0 {vddl}

XBIAS  ibcp ibgm ibring ibaux0 ibaux1 ibaux2 ibaux3 ibdiv0 ibdiv1 ibc2c
+      ibspine0 ibspine1 ibspine2 ibspine3 ibdum1 ibdum2 ibdum3 vdda 0 bias

* outputs whose blocks are not in this bench end in a copy of their diode
XMDCP  ibcp  ibcp  0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u
XMDD1  ibdiv1 ibdiv1 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMDC2  ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* band bits, 60 ps edges into ring_core's bit inverters
VB0    b0 0 PWL(0 {vddl*bit(band(0),0)}
+      {e1-30p} {vddl*bit(band(0),0)} {e1+30p} {vddl*bit(band(1),0)} {e2-30p} {vddl*bit(band(1),0)} {e2+30p} {vddl*bit(band(2),0)}
+      {e3-30p} {vddl*bit(band(2),0)} {e3+30p} {vddl*bit(band(3),0)} {e4-30p} {vddl*bit(band(3),0)} {e4+30p} {vddl*bit(band(4),0)}
+      {e5-30p} {vddl*bit(band(4),0)} {e5+30p} {vddl*bit(band(5),0)} {e6-30p} {vddl*bit(band(5),0)} {e6+30p} {vddl*bit(band(6),0)}
+      {e7-30p} {vddl*bit(band(6),0)} {e7+30p} {vddl*bit(band(7),0)} {e8-30p} {vddl*bit(band(7),0)} {e8+30p} {vddl*bit(band(8),0)}
+      {e9-30p} {vddl*bit(band(8),0)} {e9+30p} {vddl*bit(band(9),0)} {e10-30p} {vddl*bit(band(9),0)} {e10+30p} {vddl*bit(band(10),0)}
+      {e11-30p} {vddl*bit(band(10),0)} {e11+30p} {vddl*bit(band(11),0)} {e12-30p} {vddl*bit(band(11),0)} {e12+30p} {vddl*bit(band(12),0)}
+      {e13-30p} {vddl*bit(band(12),0)} {e13+30p} {vddl*bit(band(13),0)} {e14-30p} {vddl*bit(band(13),0)} {e14+30p} {vddl*bit(band(14),0)}
+      {e15-30p} {vddl*bit(band(14),0)} {e15+30p} {vddl*bit(band(15),0)} {e16-30p} {vddl*bit(band(15),0)} {e16+30p} {vddl*bit(band(16),0)}
+      {e17-30p} {vddl*bit(band(16),0)} {e17+30p} {vddl*bit(band(17),0)} {e18-30p} {vddl*bit(band(17),0)} {e18+30p} {vddl*bit(band(18),0)}
+      {e19-30p} {vddl*bit(band(18),0)} {e19+30p} {vddl*bit(band(19),0)} {e20-30p} {vddl*bit(band(19),0)} {e20+30p} {vddl*bit(band(20),0)}
+      {e21-30p} {vddl*bit(band(20),0)} {e21+30p} {vddl*bit(band(21),0)} {e22-30p} {vddl*bit(band(21),0)} {e22+30p} {vddl*bit(band(22),0)}
+      {e23-30p} {vddl*bit(band(22),0)} {e23+30p} {vddl*bit(band(23),0)} {e24-30p} {vddl*bit(band(23),0)} {e24+30p} {vddl*bit(band(24),0)}
+      {e25-30p} {vddl*bit(band(24),0)} {e25+30p} {vddl*bit(band(25),0)} {e26-30p} {vddl*bit(band(25),0)} {e26+30p} {vddl*bit(band(26),0)}
+      {e27-30p} {vddl*bit(band(26),0)} {e27+30p} {vddl*bit(band(27),0)} {e28-30p} {vddl*bit(band(27),0)} {e28+30p} {vddl*bit(band(28),0)}
+      {e29-30p} {vddl*bit(band(28),0)} {e29+30p} {vddl*bit(band(29),0)} {e30-30p} {vddl*bit(band(29),0)} {e30+30p} {vddl*bit(band(30),0)}
+      {e31-30p} {vddl*bit(band(30),0)} {e31+30p} {vddl*bit(band(31),0)})
VB1    b1 0 PWL(0 {vddl*bit(band(0),1)}
+      {e1-30p} {vddl*bit(band(0),1)} {e1+30p} {vddl*bit(band(1),1)} {e2-30p} {vddl*bit(band(1),1)} {e2+30p} {vddl*bit(band(2),1)}
+      {e3-30p} {vddl*bit(band(2),1)} {e3+30p} {vddl*bit(band(3),1)} {e4-30p} {vddl*bit(band(3),1)} {e4+30p} {vddl*bit(band(4),1)}
+      {e5-30p} {vddl*bit(band(4),1)} {e5+30p} {vddl*bit(band(5),1)} {e6-30p} {vddl*bit(band(5),1)} {e6+30p} {vddl*bit(band(6),1)}
+      {e7-30p} {vddl*bit(band(6),1)} {e7+30p} {vddl*bit(band(7),1)} {e8-30p} {vddl*bit(band(7),1)} {e8+30p} {vddl*bit(band(8),1)}
+      {e9-30p} {vddl*bit(band(8),1)} {e9+30p} {vddl*bit(band(9),1)} {e10-30p} {vddl*bit(band(9),1)} {e10+30p} {vddl*bit(band(10),1)}
+      {e11-30p} {vddl*bit(band(10),1)} {e11+30p} {vddl*bit(band(11),1)} {e12-30p} {vddl*bit(band(11),1)} {e12+30p} {vddl*bit(band(12),1)}
+      {e13-30p} {vddl*bit(band(12),1)} {e13+30p} {vddl*bit(band(13),1)} {e14-30p} {vddl*bit(band(13),1)} {e14+30p} {vddl*bit(band(14),1)}
+      {e15-30p} {vddl*bit(band(14),1)} {e15+30p} {vddl*bit(band(15),1)} {e16-30p} {vddl*bit(band(15),1)} {e16+30p} {vddl*bit(band(16),1)}
+      {e17-30p} {vddl*bit(band(16),1)} {e17+30p} {vddl*bit(band(17),1)} {e18-30p} {vddl*bit(band(17),1)} {e18+30p} {vddl*bit(band(18),1)}
+      {e19-30p} {vddl*bit(band(18),1)} {e19+30p} {vddl*bit(band(19),1)} {e20-30p} {vddl*bit(band(19),1)} {e20+30p} {vddl*bit(band(20),1)}
+      {e21-30p} {vddl*bit(band(20),1)} {e21+30p} {vddl*bit(band(21),1)} {e22-30p} {vddl*bit(band(21),1)} {e22+30p} {vddl*bit(band(22),1)}
+      {e23-30p} {vddl*bit(band(22),1)} {e23+30p} {vddl*bit(band(23),1)} {e24-30p} {vddl*bit(band(23),1)} {e24+30p} {vddl*bit(band(24),1)}
+      {e25-30p} {vddl*bit(band(24),1)} {e25+30p} {vddl*bit(band(25),1)} {e26-30p} {vddl*bit(band(25),1)} {e26+30p} {vddl*bit(band(26),1)}
+      {e27-30p} {vddl*bit(band(26),1)} {e27+30p} {vddl*bit(band(27),1)} {e28-30p} {vddl*bit(band(27),1)} {e28+30p} {vddl*bit(band(28),1)}
+      {e29-30p} {vddl*bit(band(28),1)} {e29+30p} {vddl*bit(band(29),1)} {e30-30p} {vddl*bit(band(29),1)} {e30+30p} {vddl*bit(band(30),1)}
+      {e31-30p} {vddl*bit(band(30),1)} {e31+30p} {vddl*bit(band(31),1)})
VB2    b2 0 PWL(0 {vddl*bit(band(0),2)}
+      {e1-30p} {vddl*bit(band(0),2)} {e1+30p} {vddl*bit(band(1),2)} {e2-30p} {vddl*bit(band(1),2)} {e2+30p} {vddl*bit(band(2),2)}
+      {e3-30p} {vddl*bit(band(2),2)} {e3+30p} {vddl*bit(band(3),2)} {e4-30p} {vddl*bit(band(3),2)} {e4+30p} {vddl*bit(band(4),2)}
+      {e5-30p} {vddl*bit(band(4),2)} {e5+30p} {vddl*bit(band(5),2)} {e6-30p} {vddl*bit(band(5),2)} {e6+30p} {vddl*bit(band(6),2)}
+      {e7-30p} {vddl*bit(band(6),2)} {e7+30p} {vddl*bit(band(7),2)} {e8-30p} {vddl*bit(band(7),2)} {e8+30p} {vddl*bit(band(8),2)}
+      {e9-30p} {vddl*bit(band(8),2)} {e9+30p} {vddl*bit(band(9),2)} {e10-30p} {vddl*bit(band(9),2)} {e10+30p} {vddl*bit(band(10),2)}
+      {e11-30p} {vddl*bit(band(10),2)} {e11+30p} {vddl*bit(band(11),2)} {e12-30p} {vddl*bit(band(11),2)} {e12+30p} {vddl*bit(band(12),2)}
+      {e13-30p} {vddl*bit(band(12),2)} {e13+30p} {vddl*bit(band(13),2)} {e14-30p} {vddl*bit(band(13),2)} {e14+30p} {vddl*bit(band(14),2)}
+      {e15-30p} {vddl*bit(band(14),2)} {e15+30p} {vddl*bit(band(15),2)} {e16-30p} {vddl*bit(band(15),2)} {e16+30p} {vddl*bit(band(16),2)}
+      {e17-30p} {vddl*bit(band(16),2)} {e17+30p} {vddl*bit(band(17),2)} {e18-30p} {vddl*bit(band(17),2)} {e18+30p} {vddl*bit(band(18),2)}
+      {e19-30p} {vddl*bit(band(18),2)} {e19+30p} {vddl*bit(band(19),2)} {e20-30p} {vddl*bit(band(19),2)} {e20+30p} {vddl*bit(band(20),2)}
+      {e21-30p} {vddl*bit(band(20),2)} {e21+30p} {vddl*bit(band(21),2)} {e22-30p} {vddl*bit(band(21),2)} {e22+30p} {vddl*bit(band(22),2)}
+      {e23-30p} {vddl*bit(band(22),2)} {e23+30p} {vddl*bit(band(23),2)} {e24-30p} {vddl*bit(band(23),2)} {e24+30p} {vddl*bit(band(24),2)}
+      {e25-30p} {vddl*bit(band(24),2)} {e25+30p} {vddl*bit(band(25),2)} {e26-30p} {vddl*bit(band(25),2)} {e26+30p} {vddl*bit(band(26),2)}
+      {e27-30p} {vddl*bit(band(26),2)} {e27+30p} {vddl*bit(band(27),2)} {e28-30p} {vddl*bit(band(27),2)} {e28+30p} {vddl*bit(band(28),2)}
+      {e29-30p} {vddl*bit(band(28),2)} {e29+30p} {vddl*bit(band(29),2)} {e30-30p} {vddl*bit(band(29),2)} {e30+30p} {vddl*bit(band(30),2)}
+      {e31-30p} {vddl*bit(band(30),2)} {e31+30p} {vddl*bit(band(31),2)})
VB3    b3 0 PWL(0 {vddl*bit(band(0),3)}
+      {e1-30p} {vddl*bit(band(0),3)} {e1+30p} {vddl*bit(band(1),3)} {e2-30p} {vddl*bit(band(1),3)} {e2+30p} {vddl*bit(band(2),3)}
+      {e3-30p} {vddl*bit(band(2),3)} {e3+30p} {vddl*bit(band(3),3)} {e4-30p} {vddl*bit(band(3),3)} {e4+30p} {vddl*bit(band(4),3)}
+      {e5-30p} {vddl*bit(band(4),3)} {e5+30p} {vddl*bit(band(5),3)} {e6-30p} {vddl*bit(band(5),3)} {e6+30p} {vddl*bit(band(6),3)}
+      {e7-30p} {vddl*bit(band(6),3)} {e7+30p} {vddl*bit(band(7),3)} {e8-30p} {vddl*bit(band(7),3)} {e8+30p} {vddl*bit(band(8),3)}
+      {e9-30p} {vddl*bit(band(8),3)} {e9+30p} {vddl*bit(band(9),3)} {e10-30p} {vddl*bit(band(9),3)} {e10+30p} {vddl*bit(band(10),3)}
+      {e11-30p} {vddl*bit(band(10),3)} {e11+30p} {vddl*bit(band(11),3)} {e12-30p} {vddl*bit(band(11),3)} {e12+30p} {vddl*bit(band(12),3)}
+      {e13-30p} {vddl*bit(band(12),3)} {e13+30p} {vddl*bit(band(13),3)} {e14-30p} {vddl*bit(band(13),3)} {e14+30p} {vddl*bit(band(14),3)}
+      {e15-30p} {vddl*bit(band(14),3)} {e15+30p} {vddl*bit(band(15),3)} {e16-30p} {vddl*bit(band(15),3)} {e16+30p} {vddl*bit(band(16),3)}
+      {e17-30p} {vddl*bit(band(16),3)} {e17+30p} {vddl*bit(band(17),3)} {e18-30p} {vddl*bit(band(17),3)} {e18+30p} {vddl*bit(band(18),3)}
+      {e19-30p} {vddl*bit(band(18),3)} {e19+30p} {vddl*bit(band(19),3)} {e20-30p} {vddl*bit(band(19),3)} {e20+30p} {vddl*bit(band(20),3)}
+      {e21-30p} {vddl*bit(band(20),3)} {e21+30p} {vddl*bit(band(21),3)} {e22-30p} {vddl*bit(band(21),3)} {e22+30p} {vddl*bit(band(22),3)}
+      {e23-30p} {vddl*bit(band(22),3)} {e23+30p} {vddl*bit(band(23),3)} {e24-30p} {vddl*bit(band(23),3)} {e24+30p} {vddl*bit(band(24),3)}
+      {e25-30p} {vddl*bit(band(24),3)} {e25+30p} {vddl*bit(band(25),3)} {e26-30p} {vddl*bit(band(25),3)} {e26+30p} {vddl*bit(band(26),3)}
+      {e27-30p} {vddl*bit(band(26),3)} {e27+30p} {vddl*bit(band(27),3)} {e28-30p} {vddl*bit(band(27),3)} {e28+30p} {vddl*bit(band(28),3)}
+      {e29-30p} {vddl*bit(band(28),3)} {e29+30p} {vddl*bit(band(29),3)} {e30-30p} {vddl*bit(band(29),3)} {e30+30p} {vddl*bit(band(30),3)}
+      {e31-30p} {vddl*bit(band(30),3)} {e31+30p} {vddl*bit(band(31),3)})
VB4    b4 0 PWL(0 {vddl*bit(band(0),4)}
+      {e1-30p} {vddl*bit(band(0),4)} {e1+30p} {vddl*bit(band(1),4)} {e2-30p} {vddl*bit(band(1),4)} {e2+30p} {vddl*bit(band(2),4)}
+      {e3-30p} {vddl*bit(band(2),4)} {e3+30p} {vddl*bit(band(3),4)} {e4-30p} {vddl*bit(band(3),4)} {e4+30p} {vddl*bit(band(4),4)}
+      {e5-30p} {vddl*bit(band(4),4)} {e5+30p} {vddl*bit(band(5),4)} {e6-30p} {vddl*bit(band(5),4)} {e6+30p} {vddl*bit(band(6),4)}
+      {e7-30p} {vddl*bit(band(6),4)} {e7+30p} {vddl*bit(band(7),4)} {e8-30p} {vddl*bit(band(7),4)} {e8+30p} {vddl*bit(band(8),4)}
+      {e9-30p} {vddl*bit(band(8),4)} {e9+30p} {vddl*bit(band(9),4)} {e10-30p} {vddl*bit(band(9),4)} {e10+30p} {vddl*bit(band(10),4)}
+      {e11-30p} {vddl*bit(band(10),4)} {e11+30p} {vddl*bit(band(11),4)} {e12-30p} {vddl*bit(band(11),4)} {e12+30p} {vddl*bit(band(12),4)}
+      {e13-30p} {vddl*bit(band(12),4)} {e13+30p} {vddl*bit(band(13),4)} {e14-30p} {vddl*bit(band(13),4)} {e14+30p} {vddl*bit(band(14),4)}
+      {e15-30p} {vddl*bit(band(14),4)} {e15+30p} {vddl*bit(band(15),4)} {e16-30p} {vddl*bit(band(15),4)} {e16+30p} {vddl*bit(band(16),4)}
+      {e17-30p} {vddl*bit(band(16),4)} {e17+30p} {vddl*bit(band(17),4)} {e18-30p} {vddl*bit(band(17),4)} {e18+30p} {vddl*bit(band(18),4)}
+      {e19-30p} {vddl*bit(band(18),4)} {e19+30p} {vddl*bit(band(19),4)} {e20-30p} {vddl*bit(band(19),4)} {e20+30p} {vddl*bit(band(20),4)}
+      {e21-30p} {vddl*bit(band(20),4)} {e21+30p} {vddl*bit(band(21),4)} {e22-30p} {vddl*bit(band(21),4)} {e22+30p} {vddl*bit(band(22),4)}
+      {e23-30p} {vddl*bit(band(22),4)} {e23+30p} {vddl*bit(band(23),4)} {e24-30p} {vddl*bit(band(23),4)} {e24+30p} {vddl*bit(band(24),4)}
+      {e25-30p} {vddl*bit(band(24),4)} {e25+30p} {vddl*bit(band(25),4)} {e26-30p} {vddl*bit(band(25),4)} {e26+30p} {vddl*bit(band(26),4)}
+      {e27-30p} {vddl*bit(band(26),4)} {e27+30p} {vddl*bit(band(27),4)} {e28-30p} {vddl*bit(band(27),4)} {e28+30p} {vddl*bit(band(28),4)}
+      {e29-30p} {vddl*bit(band(28),4)} {e29+30p} {vddl*bit(band(29),4)} {e30-30p} {vddl*bit(band(29),4)} {e30+30p} {vddl*bit(band(30),4)}
+      {e31-30p} {vddl*bit(band(30),4)} {e31+30p} {vddl*bit(band(31),4)})

* vp at the Gm's vref, one step at tvp
VP     vp 0 PWL(0 {vdd/2} {tvp-30p} {vdd/2} {tvp+30p} {vdd/2+vstep})

* tail lines, one step at tcode
VC1    c1    0 PWL(0 {code >= 1 ? vddl : 0} {tcode-30p} {code >= 1 ? vddl : 0} {tcode+30p} {newcode >= 1 ? vddl : 0})
VC2    c2    0 PWL(0 {code >= 2 ? vddl : 0} {tcode-30p} {code >= 2 ? vddl : 0} {tcode+30p} {newcode >= 2 ? vddl : 0})
VC3    c3    0 PWL(0 {code >= 3 ? vddl : 0} {tcode-30p} {code >= 3 ? vddl : 0} {tcode+30p} {newcode >= 3 ? vddl : 0})
VC4    c4    0 PWL(0 {code >= 4 ? vddl : 0} {tcode-30p} {code >= 4 ? vddl : 0} {tcode+30p} {newcode >= 4 ? vddl : 0})
VC5    c5    0 PWL(0 {code >= 5 ? vddl : 0} {tcode-30p} {code >= 5 ? vddl : 0} {tcode+30p} {newcode >= 5 ? vddl : 0})
VC6    c6    0 PWL(0 {code >= 6 ? vddl : 0} {tcode-30p} {code >= 6 ? vddl : 0} {tcode+30p} {newcode >= 6 ? vddl : 0})
VC7    c7    0 PWL(0 {code >= 7 ? vddl : 0} {tcode-30p} {code >= 7 ? vddl : 0} {tcode+30p} {newcode >= 7 ? vddl : 0})
VC8    c8    0 PWL(0 {code >= 8 ? vddl : 0} {tcode-30p} {code >= 8 ? vddl : 0} {tcode+30p} {newcode >= 8 ? vddl : 0})
VC9    c9    0 PWL(0 {code >= 9 ? vddl : 0} {tcode-30p} {code >= 9 ? vddl : 0} {tcode+30p} {newcode >= 9 ? vddl : 0})
VC10   c10   0 PWL(0 {code >= 10 ? vddl : 0} {tcode-30p} {code >= 10 ? vddl : 0} {tcode+30p} {newcode >= 10 ? vddl : 0})
VC11   c11   0 PWL(0 {code >= 11 ? vddl : 0} {tcode-30p} {code >= 11 ? vddl : 0} {tcode+30p} {newcode >= 11 ? vddl : 0})
VC12   c12   0 PWL(0 {code >= 12 ? vddl : 0} {tcode-30p} {code >= 12 ? vddl : 0} {tcode+30p} {newcode >= 12 ? vddl : 0})
VC13   c13   0 PWL(0 {code >= 13 ? vddl : 0} {tcode-30p} {code >= 13 ? vddl : 0} {tcode+30p} {newcode >= 13 ? vddl : 0})
VC14   c14   0 PWL(0 {code >= 14 ? vddl : 0} {tcode-30p} {code >= 14 ? vddl : 0} {tcode+30p} {newcode >= 14 ? vddl : 0})
VC15   c15   0 PWL(0 {code >= 15 ? vddl : 0} {tcode-30p} {code >= 15 ? vddl : 0} {tcode+30p} {newcode >= 15 ? vddl : 0})
VC16   c16   0 PWL(0 {code >= 16 ? vddl : 0} {tcode-30p} {code >= 16 ? vddl : 0} {tcode+30p} {newcode >= 16 ? vddl : 0})
VC17   c17   0 PWL(0 {code >= 17 ? vddl : 0} {tcode-30p} {code >= 17 ? vddl : 0} {tcode+30p} {newcode >= 17 ? vddl : 0})
VC18   c18   0 PWL(0 {code >= 18 ? vddl : 0} {tcode-30p} {code >= 18 ? vddl : 0} {tcode+30p} {newcode >= 18 ? vddl : 0})
VC19   c19   0 PWL(0 {code >= 19 ? vddl : 0} {tcode-30p} {code >= 19 ? vddl : 0} {tcode+30p} {newcode >= 19 ? vddl : 0})
VC20   c20   0 PWL(0 {code >= 20 ? vddl : 0} {tcode-30p} {code >= 20 ? vddl : 0} {tcode+30p} {newcode >= 20 ? vddl : 0})
VC21   c21   0 PWL(0 {code >= 21 ? vddl : 0} {tcode-30p} {code >= 21 ? vddl : 0} {tcode+30p} {newcode >= 21 ? vddl : 0})
VC22   c22   0 PWL(0 {code >= 22 ? vddl : 0} {tcode-30p} {code >= 22 ? vddl : 0} {tcode+30p} {newcode >= 22 ? vddl : 0})
VC23   c23   0 PWL(0 {code >= 23 ? vddl : 0} {tcode-30p} {code >= 23 ? vddl : 0} {tcode+30p} {newcode >= 23 ? vddl : 0})
VC24   c24   0 PWL(0 {code >= 24 ? vddl : 0} {tcode-30p} {code >= 24 ? vddl : 0} {tcode+30p} {newcode >= 24 ? vddl : 0})
VC25   c25   0 PWL(0 {code >= 25 ? vddl : 0} {tcode-30p} {code >= 25 ? vddl : 0} {tcode+30p} {newcode >= 25 ? vddl : 0})
VC26   c26   0 PWL(0 {code >= 26 ? vddl : 0} {tcode-30p} {code >= 26 ? vddl : 0} {tcode+30p} {newcode >= 26 ? vddl : 0})
VC27   c27   0 PWL(0 {code >= 27 ? vddl : 0} {tcode-30p} {code >= 27 ? vddl : 0} {tcode+30p} {newcode >= 27 ? vddl : 0})
VC28   c28   0 PWL(0 {code >= 28 ? vddl : 0} {tcode-30p} {code >= 28 ? vddl : 0} {tcode+30p} {newcode >= 28 ? vddl : 0})
VC29   c29   0 PWL(0 {code >= 29 ? vddl : 0} {tcode-30p} {code >= 29 ? vddl : 0} {tcode+30p} {newcode >= 29 ? vddl : 0})
VC30   c30   0 PWL(0 {code >= 30 ? vddl : 0} {tcode-30p} {code >= 30 ? vddl : 0} {tcode+30p} {newcode >= 30 ? vddl : 0})
VC31   c31   0 PWL(0 {code >= 31 ? vddl : 0} {tcode-30p} {code >= 31 ? vddl : 0} {tcode+30p} {newcode >= 31 ? vddl : 0})

* ------------------------------------------------------------------------------
* Ring and its loads
* ------------------------------------------------------------------------------

* ring_tune sits on vdda as in pll_top, so that the tail-pole run can lower
* the ring's own supply
XRING  p0 n0 p1 n1 p2 n2 p3 n3 b0 b1 b2 b3 b4
+      c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+      ibring sum nd ngt gb vddr vddl 0 ring_core
XTUNE  vp ibgm ibring sum nd ngt gb vdda 0 ring_tune

XAUX0  p0 n0 ap0 an0 ibaux0 vdda 0 aux_buf
XAUX1  p1 n1 ap1 an1 ibaux1 vdda 0 aux_buf
XAUX2  p2 n2 ap2 an2 ibaux2 vdda 0 aux_buf
XAUX3  p3 n3 ap3 an3 ibaux3 vdda 0 aux_buf

* The divider's first stage on phase 0 is stood for by a dummy of equal input
* on the divider's own bias output, and phases 1 to 3 carry pll_top's dummies.
XLOAD0 ap0 an0 ibdiv0 vdda 0 aux_load
XLOAD1 ap1 an1 ibdum1 vdda 0 aux_load
XLOAD2 ap2 an2 ibdum2 vdda 0 aux_load
XLOAD3 ap3 an3 ibdum3 vdda 0 aux_load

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
set wr_vecnames
set wr_singlescale
option warn=1

* Every vector is made here, before the first analysis, so that it lives in
* the const plot and survives the later transients.

* the corner's own temperature, from the deck's .temp
let corner = $temp

* run timing, set here only
let tstep = 5e-12
let hotstep = 3e-12
let guard = 0.04e-9
let tslow = 1 / 1.75e9
let tfast = 1 / 3.25e9
let prestart = 18e-9
let precurve = 13e-9
let codespan = 1.12
let pregain = 15e-9
let predrift = 12e-9
let gainstep = 0.1
let gainreads = vector(4)
let gainreads[0] = 1e-9
let gainreads[1] = 3e-9
let gainreads[2] = 5e-9
let gainreads[3] = 20e-9
let polestep = 2e-9
let polestop = 94e-9
let polecode = 19

* A frequency is two whole periods of one ring stage, from the first crossing
* of any of the four stages after the read's start, so the wait for it is at
* most an eighth of a period. A band window holds a settle, that wait, the
* two periods and a guard. The frequency settles for longer after a carry of
* a high band bit (0.8 ns for bit 4 at tt), so the settle grows with the
* largest band bit flipped at the window's edge (0.9 ns for bit 4). The
* code-27 curve sizes its windows for a period running linearly from tslow at
* band 0 to tfast at band 31, below the slowest corner's curve. The code-3
* curve sizes its windows from the code-27 curve, at most codespan slower at
* any band. A window too short for its band fails the run.
let settlebase = 0.1e-9
let settleunit = 0.05e-9

* run state and results
let run = 0
let k = 0
let b = 0
let j = 0
let n = 0
let weight = 0
let stage = 0
let code = 0
let order = 0
let preroll = 0
let period = 0
let edge = 0
let edges = vector(33)
let settles = vector(33)
let stop = 0
let start = 0
let limit = 0
let fcurve = vector(64)
let fpreset = 0
let bandf = 0
let kvps = vector(4)
let fdrift = vector(2)
let lowf = 0
let highf = 0
let overlap = 0
let dfcell = 0
let span = 0
let spannext = 0
let narrow = 0
let share = 0
let fmid = 0
let best = 0
let err = 0
let drift = 0
let w = 0

* ------------------------------------------------------------------------------
* Runs 1 and 2: tuning curves
* ------------------------------------------------------------------------------

* Run 1 holds band 31 at code 27 from the kick for the start-up, the top of
* the range and every HBT's Vce, then steps down to band 0. Run 2 holds band 0
* at code 3, then steps up to band 31. fcurve holds code 27 by band, then
* code 3.
let run = 0
while run < 2
  if run = 0
    let code = 27
    let order = -1
    let preroll = prestart
  else
    let code = 3
    let order = 1
    let preroll = precurve
  end

  * window k runs from edges[k] to edges[k + 1]; window 0 ends the pre-roll
  let k = 0
  while k < 32
    let b = k
    if order < 0
      let b = 31 - k
    end
    if run = 0
      let period = tslow + (tfast - tslow) * b / 31
    else
      let period = codespan / fcurve[b]
    end
    let settles[k] = 0
    if k > 0
      * largest bit flipped between bands b and its neighbour, the lowest set
      * bit of the higher of the two
      let n = b
      if order < 0
        let n = b + 1
      end
      let weight = 1
      while n - 2 * weight * floor(n / (2 * weight)) = 0
        let weight = 2 * weight
      end
      let settles[k] = settlebase + settleunit * weight
    end
    if k = 0
      let edges[0] = preroll - guard - 2.125 * period
      let edges[1] = preroll
    else
      let edges[k + 1] = edges[k] + settles[k] + guard + 2.125 * period
    end
    let k = k + 1
  end
  let stop = edges[32]

  alterparam code = $&code
  alterparam newcode = $&code
  alterparam order = $&order
  let k = 1
  while k < 32
    let edge = edges[k]
    alterparam e$&k = $&edge
    let k = k + 1
  end
  reset
  tran $&tstep $&stop

  let k = 0
  while k < 32
    let b = k
    if order < 0
      let b = 31 - k
    end
    let start = edges[k] + settles[k]
    let limit = edges[k + 1] - 30e-12
    let ta = 1
    let stage = -1
    let j = 0
    while j < 4
      let tc = -1
      meas tran tc when v(p$&j)=v(n$&j) cross=1 td=$&start
      if (tc > 0) and (tc < ta)
        let ta = tc
        let stage = j
      end
      let j = j + 1
    end
    let tb = -1
    if stage >= 0
      meas tran tb when v(p$&stage)=v(n$&stage) cross=5 td=$&start
    end
    if (stage < 0) or (tb <= ta) or (tb > limit)
      echo "osc: no clean oscillation in the window of band $&b at code $&code"
      quit 1
    end
    let fcurve[32 * run + b] = 2 / (tb - ta)
    let k = k + 1
  end

  if run = 0
    echo "preroll_s $&prestart" > osc_start.txt
    wrdata osc_start.dat v(vddr) v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(xring.tail0) v(xring.tail1) v(xring.tail2) v(xring.tail3) v(xring.fp0) v(xring.fn0) v(xring.fp1) v(xring.fn1) v(xring.fp2) v(xring.fn2) v(xring.fp3) v(xring.fn3)
  end
  let run = run + 1
end

* range, overlap and step per cell
let lowf = fcurve[32] / 1e9
let highf = fcurve[31] / 1e9
let overlap = 1e3
let dfcell = 0
let w = 0
while w < 32
  let span = fcurve[w] - fcurve[32 + w]
  if span <= 0
    echo "osc: band $&w does not rise with the tail code"
    quit 1
  end
  if span / 24 > dfcell
    let dfcell = span / 24
  end
  if w < 31
    let spannext = fcurve[w + 1] - fcurve[33 + w]
    let narrow = span
    if spannext < span
      let narrow = spannext
    end
    let share = 100 * (fcurve[w] - fcurve[33 + w]) / narrow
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
while w < 32
  let fmid = sqrt(fcurve[w] * fcurve[32 + w])
  if abs(fmid - 3.2e9) < err
    let err = abs(fmid - 3.2e9)
    let best = w
  end
  let w = w + 1
end

* curves for the log, in GHz
let w = 0
while w < 32
  let fmid = fcurve[32 + w] / 1e9
  let span = fcurve[w] / 1e9
  echo "osc: band $&w from $&fmid GHz at code 3 to $&span GHz at code 27"
  let w = w + 1
end

* ------------------------------------------------------------------------------
* Run 3: Kvp
* ------------------------------------------------------------------------------

* Preset band, code 15, vp at vdd/2 until pregain, then 0.1 V above. Each
* kvp_Nns figure is the frequency two periods from N ns after the step, less
* the frequency just before it, over the step. The ring's gain keeps rising
* for tens of ns, so the 20 ns reading is the settled Kvp (kvp_ghz_per_v).
let period = 1 / fcurve[32 + best]
alterparam order = 0
alterparam held = $&best
alterparam code = 15
alterparam newcode = 15
alterparam vstep = $&gainstep
alterparam tvp = $&pregain
let stop = pregain + gainreads[3] + guard + 2.125 * period
reset
tran $&tstep $&stop

let start = pregain - guard - 2.5 * period
let limit = pregain - 30e-12
let ta = 1
let stage = -1
let j = 0
while j < 4
  let tc = -1
  meas tran tc when v(p$&j)=v(n$&j) cross=1 td=$&start
  if (tc > 0) and (tc < ta)
    let ta = tc
    let stage = j
  end
  let j = j + 1
end
let tb = -1
if stage >= 0
  meas tran tb when v(p$&stage)=v(n$&stage) cross=5 td=$&start
end
if (stage < 0) or (tb <= ta) or (tb > limit)
  echo "osc: no clean oscillation before the vp step"
  quit 1
end
let fpreset = 2 / (tb - ta)
let bandf = fpreset / 1e9
let k = 0
while k < 4
  let start = pregain + gainreads[k]
  let ta = 1
  let stage = -1
  let j = 0
  while j < 4
    let tc = -1
    meas tran tc when v(p$&j)=v(n$&j) cross=1 td=$&start
    if (tc > 0) and (tc < ta)
      let ta = tc
      let stage = j
    end
    let j = j + 1
  end
  let tb = -1
  if stage >= 0
    meas tran tb when v(p$&stage)=v(n$&stage) cross=5 td=$&start
  end
  if (stage < 0) or (tb <= ta) or (tb > stop)
    echo "osc: no clean oscillation after the vp step"
    quit 1
  end
  let kvps[k] = (2 / (tb - ta) - fpreset) / gainstep / 1e9
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Run 4: tail pole
* ------------------------------------------------------------------------------

* The ring's supply drops to vddl, so the ring stands still and the run can
* take long steps, while the DAC steps from code 15 to 19 into ring_tune on
* vdda. The summing node is ring_tune's port, so it is the top-level net sum.
* osc_post.py fits the decay of the voltage across the filter resistor.
alterparam vstep = 0
alterparam ringon = 0
alterparam newcode = $&polecode
alterparam tcode = $&polestep
reset
tran 0.2n $&polestop
let vrf = v(sum) - v(xtune.sumf)
wrdata osc_pole.dat v(c19) vrf
alterparam ringon = 1
alterparam newcode = 15
alterparam tcode = 1

* ------------------------------------------------------------------------------
* Runs 5 and 6: drift
* ------------------------------------------------------------------------------

* Preset band, code 15, vp at vdd/2, at -40 and 125 C (165 K apart). At a
* corner whose own temperature is one of the two (ss, ff), the Kvp run's
* reading before its step, in the same state, stands in for that run. The
* temperature is set after the reset, which restores the deck's own. The
* read starts a fifth earlier than a window of its own would, because the
* ring runs a few % slower when hot. The 125 C run caps its step at 3 ps,
* because at tt it stopped with a time step too small at 5 ps (in the bias's
* xqp1) and at 4 ps (in the ring's xq0a1).
let run = 0
while run < 2
  let temp = -40
  if run = 1
    let temp = 125
  end
  if temp = corner
    let fdrift[run] = fpreset
  else
    reset
    if run = 0
      option temp = -40
      tran $&tstep $&predrift
    else
      option temp = 125
      tran $&hotstep $&predrift
    end
    let start = predrift - guard - 2.5 * period
    let ta = 1
    let stage = -1
    let j = 0
    while j < 4
      let tc = -1
      meas tran tc when v(p$&j)=v(n$&j) cross=1 td=$&start
      if (tc > 0) and (tc < ta)
        let ta = tc
        let stage = j
      end
      let j = j + 1
    end
    let tb = -1
    if stage >= 0
      meas tran tb when v(p$&stage)=v(n$&stage) cross=5 td=$&start
    end
    if (stage < 0) or (tb <= ta) or (tb > predrift)
      echo "osc: no clean oscillation in drift run $&run"
      quit 1
    end
    let fdrift[run] = 2 / (tb - ta)
  end
  let run = run + 1
end
let drift = abs(fdrift[1] - fdrift[0]) / ((fdrift[1] + fdrift[0]) / 2) / 165 * 1e6

let kvp1 = kvps[0]
let kvp3 = kvps[1]
let kvp5 = kvps[2]
let kvp20 = kvps[3]
echo "low_ghz = $&lowf"
echo "high_ghz = $&highf"
echo "overlap_pct = $&overlap"
echo "kvp_1ns_ghz_per_v = $&kvp1"
echo "kvp_3ns_ghz_per_v = $&kvp3"
echo "kvp_5ns_ghz_per_v = $&kvp5"
echo "kvp_20ns_ghz_per_v = $&kvp20"
echo "kvp_ghz_per_v = $&kvp20"
echo "df_cell_mhz = $&dfcell"
echo "drift_ppm_per_k = $&drift"
echo "preset_band_3g2 = $&best"
echo "preset_f_ghz = $&bandf"
rusage all
.endc

.end
