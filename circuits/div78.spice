* ==============================================================================
* div78.spice              divide-by-seven-or-eight counter on VDDL
* ==============================================================================

.subckt div78 in sel8 out vddl vss

* ------------------------------------------------------------------------------
* TSPC flip-flop for the count LSB
* ------------------------------------------------------------------------------
* The LSB toggles at the full 800 MHz input rate, so it is a TSPC stage and
* stores its bit inverted (lsbn) to save an inverter in the feedback.
XP1   n1    d0    vddl  vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ in series with XP2, so wider than XN1
XP2   x     in    n1    vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ clock gate, same width as XP1
XN1   x     d0    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ single pull-down, near minimum
XP3   y     in    vddl  vddl sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ precharge, one small load
XN2   y     x     n2    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ stacked pair, twice the single-device width
XN3   n2    in    vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ clock foot of the stack
XP4   lsbn  y     vddl  vddl sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  $ drives three gates and wire
XN4   lsbn  in    n3    vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ stacked pull-down
XN5   n3    y     vss   vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ stacked pull-down

* Keeper on lsbn. While the clock is low both output stacks are off, so a
* stopped clock would leave lsbn floating at mid-rail on three static gates and
* the operating point undefined (it fails at -40 C, where leakage is least).
XKP   lsbn  lsb   vddl  vddl sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ long and narrow, about 30x weaker than XP4
XKN   lsbn  lsb   vss   vss  sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ long and narrow, about 30x weaker than the XN4 stack

* ------------------------------------------------------------------------------
* Upper count bits
* ------------------------------------------------------------------------------
XF1   q1    q1n   in    d1    vddl  vddl  vss sg13g2_dfrbp_1                                         $ smallest flip-flop, light fanout
XF2   q2    q2n   in    d2    vddl  vddl  vss sg13g2_dfrbp_1                                         $ smallest flip-flop, buffered output

* ------------------------------------------------------------------------------
* Next state, cleared after count 6 when sel8 is low
* ------------------------------------------------------------------------------
XSN   sel8n sel8  vddl  vss sg13g2_inv_1                                                             $ static select
XCLR  clrn  sel8n q2    q1    lsbn  vddl  vss sg13g2_nand4_1                                         $ drives three gates
XL0   lsb   lsbn  vddl  vss sg13g2_inv_1                                                             $ two gate loads
XD0   d0    lsbn  clrn  vddl  vss sg13g2_and2_1                                                      $ one TSPC input
XT1   t1    q1    lsb   vddl  vss sg13g2_xor2_1                                                      $ one gate load
XD1   d1    t1    clrn  vddl  vss sg13g2_and2_1                                                      $ one D pin
XC01  c01   q1    lsb   vddl  vss sg13g2_and2_1                                                      $ one gate load
XT2   t2    q2    c01   vddl  vss sg13g2_xor2_1                                                      $ one gate load
XD2   d2    t2    clrn  vddl  vss sg13g2_and2_1                                                      $ one D pin

* ------------------------------------------------------------------------------
* Output, one rising edge per count at the 3 to 4 step
* ------------------------------------------------------------------------------
XOB   out   q2    vddl  vss sg13g2_buf_2                                                             $ two flip-flop clocks, 10 fF and wire

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
CWIN  in    vss 8f                                                                                   $ estimated wire load, clock to three flip-flops
CWLS  lsbn  vss 4f                                                                                   $ estimated wire load
CWQ2  q2    vss 4f                                                                                   $ estimated wire load
CWCL  clrn  vss 4f                                                                                   $ estimated wire load, clear to three gates
CWO   out   vss 6f                                                                                   $ estimated wire load, to the phase detectors

.ends div78
