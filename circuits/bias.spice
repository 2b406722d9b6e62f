* ==============================================================================
* bias.spice               constant-gm core and temperature-compensated references
* ==============================================================================

.subckt bias ibcp ibgm ibring ibaux0 ibaux1 ibaux2 ibaux3 ibdiv0 ibdiv1 ibc2c
+ ibspine0 ibspine1 ibspine2 ibspine3 ibdum1 ibdum2 ibdum3 vdda vss

* ==============================================================================
* Constant-gm core, 50 uA a branch
* ==============================================================================
XMG1  n1   n1   vss  vss  sg13_hv_nmos w=16u  l=2u ng=2 ad=2.72p as=5.44p pd=9.36u ps=32.68u    $ unit, Vov about 0.3 V
XMG2  gp   n1   sgm  vss  sg13_hv_nmos w=64u  l=2u ng=8 ad=10.9p as=13.6p pd=34.72u ps=61.4u    $ K = 4 against XMG1
XRG   sgm  vss  vss  rppd w=1u l=11.5u                                                           $ sets the core current, about 3 kohm
XMG3  gp   gp   vdda vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u     $ unit PMOS, short for a light gate line
XMG4  n1   gp   vdda vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u     $ matches XMG3

* start-up
XMGS1 sgs  gp   vdda vdda sg13_hv_pmos w=7u   l=1u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u   $ one eighth copy, far above the sink
XMGS2 sgs  vdda vss  vss  sg13_hv_nmos w=0.5u l=100u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ weak sink, a fraction of a uA
XMGS3 vss  sgs  gp   vdda sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ kick, strong for the gate line, off once the core runs

* ==============================================================================
* Cascode gate bias
* ==============================================================================
XMB1  vcp  n1   vss  vss  sg13_hv_nmos w=16u  l=2u ng=2 ad=2.72p as=5.44p pd=9.36u ps=32.68u    $ 50 uA copy
XMB2  vcp  vcp  vdda vdda sg13_hv_pmos w=6u   l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u   $ low aspect, leaves 0.3 V across the mains

* ==============================================================================
* Constant-gm outputs, 100 uA each, ibgm 50 uA
* ==============================================================================
XMOA0 da0  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units
XMCA0 ibaux0 vcp da0 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u      $ cascode, half width
XMOA1 da1  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units
XMCA1 ibaux1 vcp da1 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u      $ cascode
XMOA2 da2  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units
XMCA2 ibaux2 vcp da2 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u      $ cascode
XMOA3 da3  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units
XMCA3 ibaux3 vcp da3 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u      $ cascode
XMOD0 dd0  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units
XMCD0 ibdiv0 vcp dd0 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u      $ cascode
XMOD1 dd1  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units
XMCD1 ibdiv1 vcp dd1 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u      $ cascode
XMOU1 du1  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units, dummy load 1
XMCU1 ibdum1 vcp du1 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u      $ cascode
XMOU2 du2  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units, dummy load 2
XMCU2 ibdum2 vcp du2 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u      $ cascode
XMOU3 du3  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units, dummy load 3
XMCU3 ibdum3 vcp du3 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u      $ cascode
XMOC  dc   gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units
XMCC  ibc2c vcp dc  vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u       $ cascode
XMOS0 ds0  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units
XMCS0 ibspine0 vcp ds0 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u    $ cascode
XMOS1 ds1  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units
XMCS1 ibspine1 vcp ds1 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u    $ cascode
XMOS2 ds2  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units
XMCS2 ibspine2 vcp ds2 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u    $ cascode
XMOS3 ds3  gp   vdda vdda sg13_hv_pmos w=112u l=1u ng=16 ad=19p as=21.4p pd=61.44u ps=83.12u   $ two units
XMCS3 ibspine3 vcp ds3 vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u    $ cascode
XMOG  dg   gp   vdda vdda sg13_hv_pmos w=56u l=1u ng=8 ad=9.52p as=11.9p pd=30.72u ps=52.4u       $ one unit
XMCG  ibgm vcp  dg  vdda sg13_hv_pmos w=28u  l=1u ng=4  ad=4.76p as=7.14p pd=14.88u ps=35.04u    $ cascode

* ==============================================================================
* PTAT core, delta-Vbe over R1 with 8:1 emitters
* ==============================================================================
XQP1  qb   qb   vss  vss  npn13G2 Nx=1                                                          $ unit emitter
XQP2A pq   qb   qe   vss  npn13G2 Nx=1                                                          $ eight units, ln 8
XQP2B pq   qb   qe   vss  npn13G2 Nx=1                                                          $ eight units
XQP2C pq   qb   qe   vss  npn13G2 Nx=1                                                          $ eight units
XQP2D pq   qb   qe   vss  npn13G2 Nx=1                                                          $ eight units
XQP2E pq   qb   qe   vss  npn13G2 Nx=1                                                          $ eight units
XQP2F pq   qb   qe   vss  npn13G2 Nx=1                                                          $ eight units
XQP2G pq   qb   qe   vss  npn13G2 Nx=1                                                          $ eight units
XQP2H pq   qb   qe   vss  npn13G2 Nx=1                                                          $ eight units
XRP1  qe   vss  vss  rppd w=1u l=25u                                                             $ 55 mV over R1, about 8 uA
XMKP  pa   vcn  pq   vss  sg13_hv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u     $ cascode, holds the x8 collectors near one Vbe
XMP1  pa   pa   vdda vdda sg13_hv_pmos w=24u l=2u ng=4 ad=4.08p as=6.12p pd=13.36u ps=32.04u    $ diode on the degenerated side
XMP2  qb   pa   vdda vdda sg13_hv_pmos w=24u l=2u ng=4 ad=4.08p as=6.12p pd=13.36u ps=32.04u    $ matches XMP1

* start-up
XMPS1 sps  pa   vdda vdda sg13_hv_pmos w=24u  l=2u ng=4 ad=4.08p as=6.12p pd=13.36u ps=32.04u   $ full copy, far above the sink
XMPS2 sps  vdda vss  vss  sg13_hv_nmos w=0.5u l=100u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ weak sink, a fraction of a uA
XMPS3 vss  sps  pa   vdda sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ kick

* ==============================================================================
* CTAT core, Vbe over R2
* ==============================================================================
XQC1  cq   ce   vss  vss  npn13G2 Nx=1                                                          $ sets Vbe at the branch current
XMKC  cc   vcn  cq   vss  sg13_hv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u     $ cascode, XQC1's collector near one Vbe
XRC2  ce   vss  vss  rppd w=0.5u l=88.1u                                                         $ Vbe over R2, about 17 uA
XMC1  pc   cc   ce   vss  sg13_hv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u     $ follower, low Vgs keeps XMC3 saturated
XMC2  pc   pc   vdda vdda sg13_hv_pmos w=48u l=2u ng=8 ad=8.16p as=10.2p pd=26.72u ps=45.4u     $ two units of the PTAT PMOS
XMC3  cc   pc   vdda vdda sg13_hv_pmos w=48u l=2u ng=8 ad=8.16p as=10.2p pd=26.72u ps=45.4u     $ matches XMC2
XCC   cc   vss  cap_cmim w=58u l=58u                                                            $ dominant pole of the Vbe loop, about 5 pF

* start-up
XMKS1 scs  pc   vdda vdda sg13_hv_pmos w=24u  l=2u ng=4 ad=4.08p as=6.12p pd=13.36u ps=32.04u   $ half copy, far above the sink
XMKS2 scs  vdda vss  vss  sg13_hv_nmos w=0.5u l=100u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ weak sink, a fraction of a uA
XMKS3 vss  scs  pc   vdda sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ kick, strong against the 5 pF node

* ==============================================================================
* Cascode gate for the core HBTs
* ==============================================================================
* The collectors would otherwise sit one PMOS Vsg below vdda (PTAT) or a Vbe
* plus a Vgs above vss (CTAT), up to 1.84 V at ss and -40 C, past the HBT's
* 1.6 V vce_max. The gate line tracks a Vbe plus a narrow device's Vgs.
XMNB  vcn  pa   vdda vdda sg13_hv_pmos w=24u l=2u ng=4 ad=4.08p as=6.12p pd=13.36u ps=32.04u    $ PTAT copy, about 8 uA
XMND  vcn  vcn  vbn  vss  sg13_hv_nmos w=4u  l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ narrow, Vgs above the cascodes' sets their collector margin
XQND  vbn  vbn  vss  vss  npn13G2 Nx=1                                                          $ diode, one Vbe under the gate line

* ==============================================================================
* ibcp, PTAT plus CTAT summed under one cascode
* ==============================================================================
XMPP  dcp  pa   vdda vdda sg13_hv_pmos w=24.5u l=2u ng=4 ad=4.165p as=6.248p pd=13.61u ps=32.67u $ PTAT share, trimmed for the least drift
XMPC  dcp  pc   vdda vdda sg13_hv_pmos w=47.5u l=2u ng=8 ad=8.075p as=10.09p pd=26.47u ps=44.96u $ CTAT share, trimmed with XMPP
XMPK  ibcp vcp  dcp  vdda sg13_hv_pmos w=48u l=1u ng=8 ad=8.16p as=10.2p pd=26.72u ps=45.4u     $ cascode

* ==============================================================================
* ibring, summed, scaled by four, degenerated and filtered
* ==============================================================================
XMSP  ns   pa   vdda vdda sg13_hv_pmos w=24.5u l=2u ng=4 ad=4.165p as=6.248p pd=13.61u ps=32.67u $ PTAT share, trimmed for the least drift
XMSC  ns   pc   vdda vdda sg13_hv_pmos w=47.5u l=2u ng=8 ad=8.075p as=10.09p pd=26.47u ps=44.96u $ CTAT share, trimmed with XMSP
XMSN  ns   ns   vss  vss  sg13_hv_nmos w=20u l=2u ng=2 ad=3.4p as=6.8p pd=10.68u ps=41.36u      $ 25 uA sum
XMSM  rd   ns   vss  vss  sg13_hv_nmos w=78.5u l=2u ng=8 ad=13.3p as=16.7p pd=42.1u ps=72.3u    $ times four, trimmed for the drain voltage offset
XRRD  vdda rsd  vss  rppd w=2u l=24u                                                            $ degeneration, 0.33 V at 100 uA
XMRD  rd   rd   rsd  vdda sg13_hv_pmos w=400u l=2u ng=40 ad=68p as=71.4p pd=213.6u ps=244.28u  $ wide, Vov about 0.15 V

* filter, pole near 8.5 kHz at tt
XRF1  rd   rf1  vss  rppd w=0.5u l=235u                                                         $ one quarter of about 490 kohm
XRF2  rf1  rf2  vss  rppd w=0.5u l=235u                                                         $ one quarter
XRF3  rf2  rf3  vss  rppd w=0.5u l=235u                                                         $ one quarter
XRF4  rf3  rf   vss  rppd w=0.5u l=235u                                                         $ one quarter
XCF1  rf   vdda cap_cmim w=52u l=52u                                                            $ one eighth of about 38 pF
XCF2  rf   vdda cap_cmim w=52u l=52u                                                            $ one eighth
XCF3  rf   vdda cap_cmim w=52u l=52u                                                            $ one eighth
XCF4  rf   vdda cap_cmim w=52u l=52u                                                            $ one eighth
XCF5  rf   vdda cap_cmim w=52u l=52u                                                            $ one eighth
XCF6  rf   vdda cap_cmim w=52u l=52u                                                            $ one eighth
XCF7  rf   vdda cap_cmim w=52u l=52u                                                            $ one eighth
XCF8  rf   vdda cap_cmim w=52u l=52u                                                            $ one eighth

XRRO  vdda rso  vss  rppd w=2u l=24u                                                            $ matches XRRD
XMRO  ibring rf rso vdda sg13_hv_pmos w=400u l=2u ng=40 ad=68p as=71.4p pd=213.6u ps=244.28u  $ matches XMRD, degeneration alone gives the output resistance

* ==============================================================================
* Estimated wire loads
* ==============================================================================
CWG   gp   vss  190f   $ estimated wire load, gate line to fourteen outputs
CWP   vcp  vss  190f   $ estimated wire load, cascode line
CWA   pa   vss  20f    $ estimated wire load
CWC   pc   vss  20f    $ estimated wire load
CWN   n1   vss  10f    $ estimated wire load
CWK   vcn  vss  10f    $ estimated wire load, cascode gates
CWS   ns   vss  10f    $ estimated wire load
CWF   rf   vss  30f    $ estimated wire load, filter node
.ends bias
