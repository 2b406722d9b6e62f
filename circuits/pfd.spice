* ==============================================================================
* pfd.spice                tristate phase-frequency detector on kit cells
* ==============================================================================

.subckt pfd ref div force_up force_dn up dn vddl vss

* data tie
Xtie   high  vddl vss sg13g2_tiehi                           $ D held high through a tie cell

* up and down flip-flops
Xfup   qup  qupb  ref  high resetb vddl vss sg13g2_dfrbp_1   $ kit flip-flop named for the detector
Xfdn   qdn  qdnb  div  high resetb vddl vss sg13g2_dfrbp_1   $ identical to the up side for a zero at zero skew

* reset path
* The AND and its inversion to RESET_B are one NAND, and the flip-flops' own
* reset-to-Q path is the delay. Any added stage pushes the slow corner past
* 0.5 ns, so Q carries only the NAND and a buffer to keep the loop fast.
Xrst   resetb qup qdn vddl vss sg13g2_nand2_2                $ AND of the outputs, inverted, drives six reset gates

* forced pump for the gain trim
* A forced side holds its output high and blocks the other side's reset
* pulses, so the pump carries its full current while the flip-flops keep
* running. Each edge through the two NORs meets one series PMOS pull-up and
* one single NMOS pull-down, so the pulse keeps its width. Q keeps its light
* buffer, so the gates add delay after the reset loop but no load inside it.
Xbup   qupbuf qup   vddl vss sg13g2_buf_1                    $ isolates Q from the gates
Xbdn   qdnbuf qdn   vddl vss sg13g2_buf_1                    $ identical to the up side
Xnup   upn    qupbuf force_up vddl vss sg13g2_nor2_2         $ Q or force, inverted; size 2 keeps the pulse under 0.5 ns at ss
Xndn   dnn    qdnbuf force_dn vddl vss sg13g2_nor2_2         $ identical to the up side
Xoup   up     upn   force_dn vddl vss sg13g2_nor2_2          $ blocked by the other force, drives the level shifter
Xodn   dn     dnn   force_up vddl vss sg13g2_nor2_2          $ identical to the up side

* estimated wire loads
Cwqup  qup    vss 1f                                         $ estimated wire load, Q to NAND and buffer
Cwqdn  qdn    vss 1f                                         $ estimated wire load, Q to NAND and buffer
Cwqu1  qupbuf vss 0.5f                                       $ estimated wire load, buffer to gate
Cwqd1  qdnbuf vss 0.5f                                       $ estimated wire load, buffer to gate
Cwupn  upn    vss 0.5f                                       $ estimated wire load, gate to gate
Cwdnn  dnn    vss 0.5f                                       $ estimated wire load, gate to gate
Cwfu   force_up vss 2f                                       $ estimated wire load, control run
Cwfd   force_dn vss 2f                                       $ estimated wire load, control run
Cwup   up     vss 4f                                         $ estimated wire load, up to lvl_up
Cwdn   dn     vss 4f                                         $ estimated wire load, dn to lvl_up
Cwrst  resetb vss 3f                                         $ estimated wire load, reset to both flip-flops

.ends pfd
