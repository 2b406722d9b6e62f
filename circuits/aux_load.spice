* ==============================================================================
* aux_load.spice           dummy load equal to a cml_div2 input
* ==============================================================================

.subckt aux_load inp inn ibcml vdda vss

* ------------------------------------------------------------------------------
* Bias mirror, as in cml_div2
* ------------------------------------------------------------------------------
XMB   ibcml ibcml vss   vss sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u     $ 100 uA diode, same as cml_div2
XMEP  clkp  ibcml vss   vss sg13_hv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u   $ 0.3 mA follower sink, as cml_div2
XMEN  clkn  ibcml vss   vss sg13_hv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u   $ matched sink
XMT   tail  ibcml vss   vss sg13_hv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u $ 0.8 mA, the clock pairs' tail current

* ------------------------------------------------------------------------------
* Input followers and the clock-pair bases they drive
* ------------------------------------------------------------------------------
XQEP  vdda  inp   clkp  vss npn13G2 Nx=1   $ same follower as cml_div2's clock input
XQEN  vdda  inn   clkn  vss npn13G2 Nx=1   $ matched follower
XQC1  colp  clkp  tail  vss npn13G2 Nx=1   $ master clock-pair base
XQC2  coln  clkn  tail  vss npn13G2 Nx=1   $ master clock-pair base
XQC3  coln  clkn  tail  vss npn13G2 Nx=1   $ slave clock-pair base
XQC4  colp  clkp  tail  vss npn13G2 Nx=1   $ slave clock-pair base

* ------------------------------------------------------------------------------
* Collector loads
* ------------------------------------------------------------------------------
* Each side's collectors sit one Vbe below vdda, where cml_div2's latch pairs
* hold its clock-pair collectors. On vdda itself the off device saw two Vbe.
XQDP  vdda  vdda  colp  vss npn13G2 Nx=1   $ diode for the latch pairs, one device at 0.8 mA as in cml_div2
XQDN  vdda  vdda  coln  vss npn13G2 Nx=1   $ matched diode

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
CWCP  clkp  vss 6f    $ estimated wire load, as cml_div2
CWCN  clkn  vss 6f    $ estimated wire load

.ends aux_load
