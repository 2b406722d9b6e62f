* ==============================================================================
* pll_top.spice            arnica-spine loop with the full spine
* ==============================================================================
* Included by the loop decks; it is not a cell, because a listed parent would
* hide its leaves' own views.

.subckt pll_top ref_in clk_logic early
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16
+ c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 d0 d1 d2 d3 sel8
+ div vp tap_p tap_n p0 vdda vddl vss

* ------------------------------------------------------------------------------
* Reference and detectors
* ------------------------------------------------------------------------------
Xrefbuf  ref_in clk_logic vddl vss refbuf
* The force inputs are held low because the loop bench starts after the trim.
* In the product they come from the logic's force_up and force_dn.
Xpfd     clk_logic div vss vss up dn vddl vss pfd
Xlvl     up dn upp upn dnp dnn vddl vdda vss lvl_up
Xcp      upp upn dnp dnn t0 t1 t2 t3 t4 vp ibcp vdda vss cp
Xbbpd    clk_logic div d0 d1 d2 d3 early vddl vss bbpd

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
Xring    p0 n0 p1 n1 p2 n2 p3 n3 b0 b1 b2 b3 b4
+        c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16
+        c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+        ibring sum nd ngt gb vdda vddl vss ring_core
Xtune    vp ibgm ibring sum nd ngt gb vdda vss ring_tune

* ------------------------------------------------------------------------------
* Ring buffers, one a phase pair
* ------------------------------------------------------------------------------
Xaux0    p0 n0 a0p a0n ibaux0 vdda vss aux_buf
Xaux1    p1 n1 a1p a1n ibaux1 vdda vss aux_buf
Xaux2    p2 n2 a2p a2n ibaux2 vdda vss aux_buf
Xaux3    p3 n3 a3p a3n ibaux3 vdda vss aux_buf

* dummy loads, each on its own bias output
Xdummy1  a1p a1n ibdum1 vdda vss aux_load
Xdummy2  a2p a2n ibdum2 vdda vss aux_load
Xdummy3  a3p a3n ibdum3 vdda vss aux_load

* ------------------------------------------------------------------------------
* Feedback divider, N = 28 or 32
* ------------------------------------------------------------------------------
Xdiv1    a0p a0n h1p h1n ibdiv0 vdda vss cml_div2
Xdiv2    h1p h1n h2p h2n ibdiv1 vdda vss cml_div2
Xc2c     h2p h2n h2c ibc2c vdda vddl vss cml2cmos
Xdiv78   h2c sel8 div vddl vss div78

* ------------------------------------------------------------------------------
* Spine: four drivers, each with its 1 mm line and four lane taps
* ------------------------------------------------------------------------------
Xspine0  p0 n0 s0p s0n ibspine0 vdda vss spine_drv
Xspine1  p1 n1 s1p s1n ibspine1 vdda vss spine_drv
Xspine2  p2 n2 s2p s2n ibspine2 vdda vss spine_drv
Xspine3  p3 n3 s3p s3n ibspine3 vdda vss spine_drv
Xline0   s0p s0n t00p t00n t01p t01n t02p t02n tap_p tap_n spine_line
Xline1   s1p s1n t10p t10n t11p t11n t12p t12n t13p t13n spine_line
Xline2   s2p s2n t20p t20n t21p t21n t22p t22n t23p t23n spine_line
Xline3   s3p s3n t30p t30n t31p t31n t32p t32n t33p t33n spine_line

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbias    ibcp ibgm ibring ibaux0 ibaux1 ibaux2 ibaux3 ibdiv0 ibdiv1 ibc2c
+        ibspine0 ibspine1 ibspine2 ibspine3 ibdum1 ibdum2 ibdum3 vdda vss bias

.ends pll_top
