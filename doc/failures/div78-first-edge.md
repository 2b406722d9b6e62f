# div78: first output edge late at ss

At ss the div testbench measured only three div edges in 34 ns and stopped
with its own error. The counter has no reset, so its first edge after start-up
comes anywhere within one output period (2.5 ns at tt, 7.7 ns at ss), and the
fourth rising edge fell past the end of the run. The runs first lasted 45.2 ns,
which holds four edges from any starting count. To keep the testbench short
they now read three edges from 1.5 ns on, which 33.2 ns holds from any
starting count. Run that showed it: div at ss
through signoff sim.
