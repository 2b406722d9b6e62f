* ==============================================================================
* ring_tune.spice          ring tail mirror, DAC filter and proportional Gm
* ==============================================================================

.subckt ring_tune vp ibgm ibring sum nd ngt gb vdda vss

* ==============================================================================
* Tail reference
* ==============================================================================

XMREF    ibring   ibring   vss      vss   sg13_hv_nmos w=168u l=4u ng=16                               $ ibring diode, 100 uA, long for low flicker; 1.2 times narrower for 0.83 uA DAC cells, which widen each band for the drawn ring's larger bank steps while the EFM3's bursts stay within 50 ppm
XMBASE   sum      ibring   vss      vss   sg13_hv_nmos w=319.2u l=4u ng=32                             $ fixed share of the summed reference, 193 uA

* sum mirror, filtered on the PMOS gate line so that the tail gate line is a
* low-impedance diode: the tails' gate-drain kick at start-up then decays in a
* few ns instead of the RC's 100 ns
XMPS     sum      sum      sps      vdda  sg13_hv_pmos w=40u l=1u ng=8 ad=6.8p as=9.5p pd=42.7u ps=53.8u $ summing diode, 193 to 208 uA over codes 3 to 27 at tt
XMPM     nd       sumf     spm      vdda  sg13_hv_pmos w=320u l=1u ng=64 ad=54.4p as=57.1p pd=341.6u ps=352.8u $ 8:1 copy into the tail diode, gate behind the filter
XMND     nd       nd       vss      vss   sg13_hv_nmos w=320u l=1u ng=64 ad=54.4p as=57.1p pd=341.6u ps=352.8u $ tail diode, 1.6 mA, its 10 mS against about 12 pF of gates decays the line's kick from the drains in about 2 ns

XRSS     vdda     sps      vss      rppd w=1u l=5.6u                                                 $ degeneration, about 1.5 kohm like the diode's 1/gm, halves the copy's gain for the filter's noise
XRSM     vdda     spm      vss      rppd w=8u l=5.6u                                                 $ degeneration of the copy, an eighth of XRSS

* filter
XRF      sum      sumf     vss      rppd w=0.5u l=18.8u                                              $ about 9.7 kohm, six times the diode's 1/gm so that its spread is diluted
XCF      sumf     vdda     cap_cmim w=70u l=70u                                                      $ about 7.4 pF to vdda, pole 1.2 to 1.8 MHz over the corners with XRF, XRSS, the diode and the copy's gate

* ==============================================================================
* Proportional Gm
* ==============================================================================

XMGB     ibgm     ibgm     vss      vss   sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=3.8p pd=10.7u ps=21.5u $ ibgm diode, 50 uA
XMGS1    sg1      ibgm     vss      vss   sg13_hv_nmos w=40u l=1u ng=8 ad=6.8p as=9.5p pd=42.7u ps=53.8u $ pair sink, 200 uA
XMGS2    sg2      ibgm     vss      vss   sg13_hv_nmos w=40u l=1u ng=8 ad=6.8p as=9.5p pd=42.7u ps=53.8u $ pair sink, 200 uA
XMGP1    ga       vp       sg1      vss   sg13_hv_nmos w=80u l=0.5u ng=16 ad=13.6p as=17.1p pd=85.4u ps=96.8u $ wide for a low Vgs at the bottom of the vp range
XMGP2    gb       vref     sg2      vss   sg13_hv_nmos w=80u l=0.5u ng=16 ad=13.6p as=17.1p pd=85.4u ps=96.8u $ matched reference side
XRDEG    sg1      sg2      vss      rppd w=1u l=5u                                                   $ degeneration, about 1.3 kohm of rppd like the pump's Rp, linear over about 0.5 V

* The vp side is sunk from the tails and the reference side is sourced into
* them, so only the difference reaches the ring and the constant-gm current
* adds no temperature drift at vp equal to vref.
XMPGA    ga       ga       vdda     vdda  sg13_hv_pmos w=40u l=1u ng=8 ad=6.8p as=9.5p pd=42.7u ps=53.8u $ vp side diode, 200 uA nominal
XMPGC    ngt      ga       vdda     vdda  sg13_hv_pmos w=40u l=1u ng=8 ad=6.8p as=9.5p pd=42.7u ps=53.8u $ 1:1 copy to the NMOS diode
XMNGT    ngt      ngt      vss      vss   sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.8p pd=10.68u ps=21.52u $ sink diode, 200 uA nominal, short like the sinks it drives
XMPGB    gb       gb       vdda     vdda  sg13_hv_pmos w=20u l=0.5u ng=4 ad=3.4p as=5.7p pd=21.4u ps=32.3u $ reference side diode, 200 uA nominal

* reference at half vdda
* The divider is compensated, with as much capacitance to vdda as to vss, so
* vref follows vdda/2 through a supply ramp at once and needs no settling time,
* while the resistors' noise is filtered at about 8 kHz. The top cap is a
* little larger to balance the Gm gate and the resistors' substrate capacitance.
XRV1     vdda     vref     vss      rppd w=0.5u l=3890u                                              $ about 2.0 Mohm, long for little noise behind the filter
XRV2     vref     vss      vss      rppd w=0.5u l=3890u                                              $ about 2.0 Mohm
XCVP     vref     vdda     cap_cmim w=83.7u l=83.7u                                                  $ about 10.5 pF to vdda
XCVN     vref     vss      cap_cmim w=82u l=82u                                                      $ about 10.1 pF to vss, pole near 8 kHz with the divider

.ends ring_tune
