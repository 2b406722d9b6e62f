# pfd: forcing gates widened the pump pulse

The forced pump for the gain trim was first made by replacing the PFD's output buffers with an sg13g2_o21ai_1 and an inverter on each side, driven straight from Q. Q is inside the reset loop, and the pump bench's first detector run at tt read pulses of 372 ps at zero skew against 340 ps before. Moving the gates behind the original sg13g2_buf_1 took the load off Q, but the pfdbbpd bench at ss still gave a reset pulse of 512 ps against the 0.5 ns limit (467 ps before). The o21ai pulls its output up through two series PMOS and the following inverter pulls down through one NMOS, so the falling edge of the pulse came out about 45 ps later than the rising one.

The gates are now two sg13g2_nor2_2 in a row after the buffer. Each edge then passes one series PMOS pull-up and one single NMOS pull-down, so the delays match and the pulse keeps its width. A scratch run of aligned edges through refbuf, the PFD and lvl_up (pulse at Q, then at the output) gave 483 and 459 ps at ss, 343 and 325 ps at tt, and 250 and 238 ps at ff. With a single sg13g2_nor2_1 in the second place the output pulse was 390 ps at ss, and with sg13g2_nor2_1 first and sg13g2_nor2_2 second it was 490 ps.

The longer output path moved the end of the pulse past the 5.5 ns window of the pfdbbpd bench's PFD runs at ss, so those runs now stop at 6.5 ns.
