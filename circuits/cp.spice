* ==============================================================================
* cp.spice                 cascoded charge pump with Rp, Cr and Vcm buffer
* ==============================================================================
* Every switch is on the NMOS side. A PMOS source of Icp feeds vp all the time,
* and bank A takes it back except while UP is asserted. Bank B sinks Icp while
* DN is asserted. A second PMOS source feeds the dummy side, so the Vcm buffer
* carries no pump current in any state. The thin oxide switches sit below VDDA
* cascodes and never see more than about 1 V.

.subckt cp upp upn dnp dnn t0 t1 t2 t3 t4 vp ibcp vdda vss

* ------------------------------------------------------------------------------
* Reference dividers
* ------------------------------------------------------------------------------
XRV1 vdda vcmdiv vss rppd w=0.5u l=100u       $ half of VDDA with XRV2, 24 uA
XRV2 vcmdiv vss  vss rppd w=0.5u l=100u       $ lower leg

* The divider's noise is filtered by a triode NMOS, because an rppd of some
* megohms would be far larger. The capacitor is split between the rails so that
* Vcm starts at half VDDA and the slow pole needs only a short settling.
XMVF1 vcmdiv vdda vcmflt vss sg13_hv_nmos w=0.5u l=20u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ about 1 Mohm in triode at tt
XMVF2 vcmflt vdda vcmref vss sg13_hv_nmos w=0.5u l=20u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ second half of the filter resistance
XCVT vcmref vdda cap_cmim w=37u l=37u         $ 2 pF, upper half of the filter capacitance
XCVB vcmref vss  cap_cmim w=37.5u l=37.5u     $ lower half, 3% larger for the gate loads on the upper side
XRO1 vdda von    vss rppd w=0.5u l=52u        $ 0.48 of VDDA with XRO2, VDDL level
XRO2 von  vss    vss rppd w=0.5u l=48u        $ lower leg
XCO  von  vss    cap_cmim w=10u l=10u          $ holds the always-on gates

* ------------------------------------------------------------------------------
* Bias from ibcp
* ------------------------------------------------------------------------------
* The reference cells sit below copies of a bank's cascode, steering switch and
* bit switch, so that their drain follows the bank cells' drain. A plain diode
* at its gate voltage gave 8 to 12% more than the banks.
XMNRC ibcp vbnc rr1 vss sg13_hv_nmos w=6u l=0.45u ad=2.04e-12 as=2.04e-12 pd=1.268e-05 ps=1.268e-05 $ 1/8 of a bank cascode, its density at code 15
XMNRS rr2 von rr1 vss sg13_lv_nmos w=0.88u l=0.13u ad=2.99e-13 as=2.99e-13 pd=2.44e-06 ps=2.44e-06  $ 1/8 of a steering switch, held closed
XMNRB rr3 von rr2 vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=1.9e-13 as=3.4e-13 pd=1.76e-06 ps=3.36e-06 $ bit switch of two units, held closed
XMN0 rr3 ibcp vss vss sg13_hv_nmos w=20u l=2u ng=4 ad=3.8e-12 as=5.3e-12 pd=2.152e-05 ps=3.212e-05 $ 25 uA reference, two 12.5 uA units
XMN1 pb ibcp vss vss sg13_hv_nmos w=20u l=2u ng=4 ad=3.8e-12 as=5.3e-12 pd=2.152e-05 ps=3.212e-05 $ 25 uA into the PMOS diode
XMN2 vbpc ibcp vss vss sg13_hv_nmos w=20u l=2u ng=4 ad=3.8e-12 as=5.3e-12 pd=2.152e-05 ps=3.212e-05 $ 25 uA through the PMOS cascode bias
XMP0 pb pb vdda vdda sg13_hv_pmos w=10u l=1u ad=3.4e-12 as=3.4e-12 pd=2.068e-05 ps=2.068e-05         $ 25 uA diode for the PMOS sources
XMP1 vbnc pb vdda vdda sg13_hv_pmos w=10u l=1u ad=3.4e-12 as=3.4e-12 pd=2.068e-05 ps=2.068e-05       $ 25 uA into the NMOS cascode bias

* NMOS cascode gate: a diode at the cascodes' 400 uA density over 0.55 V
XMNB vbnc vbnc sn vss sg13_hv_nmos w=3u l=0.45u ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06      $ 1/16 of a cascode at 1/16 of 400 uA
XRBN sn vss vss rppd w=0.5u l=40u              $ 0.55 V at 25 uA, keeps the 1 um cells out of their knee

* PMOS cascode gate: a diode at the cascodes' 400 uA density under 0.35 V
XRBP vdda sp vss rppd w=0.5u l=26u             $ 0.35 V at 25 uA, headroom of the source
XMPB vbpc vbpc sp vdda sg13_hv_pmos w=6.25u l=0.45u ad=2.125e-12 as=2.125e-12 pd=1.318e-05 ps=1.318e-05 $ 1/16 of a cascode at 1/16 of 400 uA

* ------------------------------------------------------------------------------
* Bank A, takes the vp source back unless UP
* ------------------------------------------------------------------------------
* A 12.5 uA unit is 10/2 um in two fingers, four times the area of 5/1 um at
* the same overdrive, because bank A and the replica bank put their flicker on
* vp at full duty. Bank B, the replica and the reference cells use the same unit.
XMAC0 ac0 ibcp vss vss sg13_hv_nmos w=10u l=2u ng=2 ad=1.9e-12 as=3.4e-12 pd=1.076e-05 ps=2.136e-05 $ one 12.5 uA unit, always on
XMAS0 xa von ac0 vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06       $ matches the bit switches, always closed
XMAC1 ac1 ibcp vss vss sg13_hv_nmos w=10u l=2u ng=2 ad=1.9e-12 as=3.4e-12 pd=1.076e-05 ps=2.136e-05 $ one unit for t0
XMAS1 xa t0 ac1 vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06        $ bit switch, under 20 mV at 12.5 uA
XMAC2 ac2 ibcp vss vss sg13_hv_nmos w=20u l=2u ng=4 ad=3.8e-12 as=5.3e-12 pd=2.152e-05 ps=3.212e-05 $ 2 units for t1
XMAS2 xa t1 ac2 vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=1.9e-13 as=3.4e-13 pd=1.76e-06 ps=3.36e-06     $ bit switch, under 20 mV at 25 uA
XMAC3 ac3 ibcp vss vss sg13_hv_nmos w=40u l=2u ng=8 ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05 $ 4 units for t2
XMAS3 xa t2 ac3 vss sg13_lv_nmos w=2u l=0.13u ng=4 ad=3.8e-13 as=5.3e-13 pd=3.52e-06 ps=5.12e-06     $ bit switch, under 20 mV at 50 uA
XMAC4 ac4 ibcp vss vss sg13_hv_nmos w=80u l=2u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 $ 8 units for t3
XMAS4 xa t3 ac4 vss sg13_lv_nmos w=4u l=0.13u ng=8 ad=7.6e-13 as=9.1e-13 pd=7.04e-06 ps=8.64e-06     $ bit switch, under 20 mV at 100 uA
XMAC5 ac5 ibcp vss vss sg13_hv_nmos w=160u l=2u ng=32 ad=3.04e-11 as=3.19e-11 pd=0.0001722 ps=0.0001828 $ 16 units for t4
XMAS5 xa t4 ac5 vss sg13_lv_nmos w=8u l=0.13u ng=16 ad=1.52e-12 as=1.67e-12 pd=1.408e-05 ps=1.568e-05 $ bit switch, under 20 mV at 200 uA

XMAV av upn xa vss sg13_lv_nmos w=7u l=0.13u ad=2.38e-12 as=2.38e-12 pd=1.468e-05 ps=1.468e-05       $ steering, under 50 mV at 400 uA
XMAD ad upp xa vss sg13_lv_nmos w=7u l=0.13u ad=2.38e-12 as=2.38e-12 pd=1.468e-05 ps=1.468e-05       $ steering to the dummy side
XMACV vp vbnc av vss sg13_hv_nmos w=48u l=0.45u ng=6 ad=9.12e-12 as=1.152e-11 pd=5.028e-05 ps=6.688e-05 $ cascode, 0.25 V overdrive at 400 uA
XMACD vdum vbnc ad vss sg13_hv_nmos w=48u l=0.45u ng=6 ad=9.12e-12 as=1.152e-11 pd=5.028e-05 ps=6.688e-05 $ cascode, as the vp side

* ------------------------------------------------------------------------------
* Bank B, sinks Icp while DN
* ------------------------------------------------------------------------------
XMBC0 bc0 ibcp vss vss sg13_hv_nmos w=10u l=2u ng=2 ad=1.9e-12 as=3.4e-12 pd=1.076e-05 ps=2.136e-05 $ one 12.5 uA unit, always on
XMBS0 xb von bc0 vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06       $ matches the bit switches, always closed
XMBC1 bc1 ibcp vss vss sg13_hv_nmos w=10u l=2u ng=2 ad=1.9e-12 as=3.4e-12 pd=1.076e-05 ps=2.136e-05 $ one unit for t0
XMBS1 xb t0 bc1 vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06        $ bit switch, under 20 mV at 12.5 uA
XMBC2 bc2 ibcp vss vss sg13_hv_nmos w=20u l=2u ng=4 ad=3.8e-12 as=5.3e-12 pd=2.152e-05 ps=3.212e-05 $ 2 units for t1
XMBS2 xb t1 bc2 vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=1.9e-13 as=3.4e-13 pd=1.76e-06 ps=3.36e-06     $ bit switch, under 20 mV at 25 uA
XMBC3 bc3 ibcp vss vss sg13_hv_nmos w=40u l=2u ng=8 ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05 $ 4 units for t2
XMBS3 xb t2 bc3 vss sg13_lv_nmos w=2u l=0.13u ng=4 ad=3.8e-13 as=5.3e-13 pd=3.52e-06 ps=5.12e-06     $ bit switch, under 20 mV at 50 uA
XMBC4 bc4 ibcp vss vss sg13_hv_nmos w=80u l=2u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 $ 8 units for t3
XMBS4 xb t3 bc4 vss sg13_lv_nmos w=4u l=0.13u ng=8 ad=7.6e-13 as=9.1e-13 pd=7.04e-06 ps=8.64e-06     $ bit switch, under 20 mV at 100 uA
XMBC5 bc5 ibcp vss vss sg13_hv_nmos w=160u l=2u ng=32 ad=3.04e-11 as=3.19e-11 pd=0.0001722 ps=0.0001828 $ 16 units for t4
XMBS5 xb t4 bc5 vss sg13_lv_nmos w=8u l=0.13u ng=16 ad=1.52e-12 as=1.67e-12 pd=1.408e-05 ps=1.568e-05 $ bit switch, under 20 mV at 200 uA

XMBV bv dnp xb vss sg13_lv_nmos w=7u l=0.13u ad=2.38e-12 as=2.38e-12 pd=1.468e-05 ps=1.468e-05       $ as bank A
XMBD bd dnn xb vss sg13_lv_nmos w=7u l=0.13u ad=2.38e-12 as=2.38e-12 pd=1.468e-05 ps=1.468e-05       $ as bank A
XMBCV vp vbnc bv vss sg13_hv_nmos w=48u l=0.45u ng=6 ad=9.12e-12 as=1.152e-11 pd=5.028e-05 ps=6.688e-05 $ as bank A
XMBCD vdum vbnc bd vss sg13_hv_nmos w=48u l=0.45u ng=6 ad=9.12e-12 as=1.152e-11 pd=5.028e-05 ps=6.688e-05 $ as bank A

* ------------------------------------------------------------------------------
* Replica bank, sets the PMOS sources
* ------------------------------------------------------------------------------
XMRC0 rc0 ibcp vss vss sg13_hv_nmos w=10u l=2u ng=2 ad=1.9e-12 as=3.4e-12 pd=1.076e-05 ps=2.136e-05 $ one 12.5 uA unit, always on
XMRS0 xr von rc0 vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06       $ matches the bit switches, always closed
XMRC1 rc1 ibcp vss vss sg13_hv_nmos w=10u l=2u ng=2 ad=1.9e-12 as=3.4e-12 pd=1.076e-05 ps=2.136e-05 $ one unit for t0
XMRS1 xr t0 rc1 vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06        $ bit switch, under 20 mV at 12.5 uA
XMRC2 rc2 ibcp vss vss sg13_hv_nmos w=20u l=2u ng=4 ad=3.8e-12 as=5.3e-12 pd=2.152e-05 ps=3.212e-05 $ 2 units for t1
XMRS2 xr t1 rc2 vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=1.9e-13 as=3.4e-13 pd=1.76e-06 ps=3.36e-06     $ bit switch, under 20 mV at 25 uA
XMRC3 rc3 ibcp vss vss sg13_hv_nmos w=40u l=2u ng=8 ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05 $ 4 units for t2
XMRS3 xr t2 rc3 vss sg13_lv_nmos w=2u l=0.13u ng=4 ad=3.8e-13 as=5.3e-13 pd=3.52e-06 ps=5.12e-06     $ bit switch, under 20 mV at 50 uA
XMRC4 rc4 ibcp vss vss sg13_hv_nmos w=80u l=2u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 $ 8 units for t3
XMRS4 xr t3 rc4 vss sg13_lv_nmos w=4u l=0.13u ng=8 ad=7.6e-13 as=9.1e-13 pd=7.04e-06 ps=8.64e-06     $ bit switch, under 20 mV at 100 uA
XMRC5 rc5 ibcp vss vss sg13_hv_nmos w=160u l=2u ng=32 ad=3.04e-11 as=3.19e-11 pd=0.0001722 ps=0.0001828 $ 16 units for t4
XMRS5 xr t4 rc5 vss sg13_lv_nmos w=8u l=0.13u ng=16 ad=1.52e-12 as=1.67e-12 pd=1.408e-05 ps=1.568e-05 $ bit switch, under 20 mV at 200 uA

XMRS rv von xr vss sg13_lv_nmos w=7u l=0.13u ad=2.38e-12 as=2.38e-12 pd=1.468e-05 ps=1.468e-05       $ closed copy of a steering switch
XMRC pr vbnc rv vss sg13_hv_nmos w=48u l=0.45u ng=6 ad=9.12e-12 as=1.152e-11 pd=5.028e-05 ps=6.688e-05 $ copy of a bank cascode

* ------------------------------------------------------------------------------
* PMOS sources, wide-swing cascode mirror of the replica
* ------------------------------------------------------------------------------
XMPR prs pr vdda vdda sg13_hv_pmos w=240u l=1u ng=24 ad=4.56e-11 as=4.86e-11 pd=0.0002491 ps=0.0002697 $ long for flicker, 0.3 V overdrive at 400 uA
XMPRC pr vbpc prs vdda sg13_hv_pmos w=100u l=0.45u ng=10 ad=1.9e-11 as=2.2e-11 pd=0.0001038 ps=0.0001244 $ cascode, 0.25 V overdrive at 400 uA
XMPV pvs pr vdda vdda sg13_hv_pmos w=240u l=1u ng=24 ad=4.56e-11 as=4.86e-11 pd=0.0002491 ps=0.0002697 $ as the replica
XMPVC vp vbpc pvs vdda sg13_hv_pmos w=100u l=0.45u ng=10 ad=1.9e-11 as=2.2e-11 pd=0.0001038 ps=0.0001244 $ as the replica
XMPD pds pr vdda vdda sg13_hv_pmos w=240u l=1u ng=24 ad=4.56e-11 as=4.86e-11 pd=0.0002491 ps=0.0002697 $ as the replica
XMPDC vdum vbpc pds vdda sg13_hv_pmos w=100u l=0.45u ng=10 ad=1.9e-11 as=2.2e-11 pd=0.0001038 ps=0.0001244 $ as the replica

* ------------------------------------------------------------------------------
* Vcm buffer
* ------------------------------------------------------------------------------
XMP2 tail pb vdda vdda sg13_hv_pmos w=20u l=1u ng=2 ad=3.8e-12 as=6.8e-12 pd=2.076e-05 ps=4.136e-05  $ 50 uA tail
XMP4 o1m vdum tail vdda sg13_hv_pmos w=20u l=2u ng=2 ad=3.8e-12 as=6.8e-12 pd=2.076e-05 ps=4.136e-05 $ input pair, 25 uA each, large for flicker
XMP5 o1 vcmref tail vdda sg13_hv_pmos w=20u l=2u ng=2 ad=3.8e-12 as=6.8e-12 pd=2.076e-05 ps=4.136e-05 $ input pair, 25 uA each, large for flicker
XMN4 o1m o1m vss vss sg13_hv_nmos w=2u l=4u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ mirror load, long so its flicker stays small at the input
XMN5 o1 o1m vss vss sg13_hv_nmos w=2u l=4u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ mirror load, long so its flicker stays small at the input
XMN6 vdum o1 vss vss sg13_hv_nmos w=32u l=1u ng=16 ad=6.08e-12 as=6.68e-12 pd=3.808e-05 ps=4.268e-05 $ sinks up to 550 uA with a low gate line
XMP3 vdum pb vdda vdda sg13_hv_pmos w=220u l=1u ng=22 ad=4.18e-11 as=4.59e-11 pd=0.0002284 ps=0.0002567 $ 550 uA, the largest Icp plus Rp's current at 0.4 V
XCC  vdum o1  cap_cmim w=26u l=26u            $ Miller compensation, 1 pF
XCD  vdum vss cap_cmim w=36u l=36u            $ holds vdum against switching kicks

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------
XRP vp vdum vss rppd w=2u l=38u                $ Rp, 5 kohm
XCR vp vss  cap_cmim w=23u l=23u              $ Cr, ripple pole near 40 MHz with Rp

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWVP vp   vss 20f  $ estimated wire load
CWVD vdum vss 20f  $ estimated wire load
CWXA xa   vss 5f   $ estimated wire load
CWXB xb   vss 5f   $ estimated wire load
CWXR xr   vss 5f   $ estimated wire load
CWPR pr   vss 10f  $ estimated wire load
CWRR rr1  vss 2f   $ estimated wire load

.ends cp
