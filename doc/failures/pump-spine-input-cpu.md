# pump: spine driver inputs in place of the full spine saved no time

**Symptom.** The ring's band scan with each spine driver stood in by its input stage (followers, sinks, RLIM, coupling caps and their bias, with 50 fF for the pre-driver bases, and no line) took 69.4 CPU s at tt. The same deck with the full drivers and lines, on the same netlist, took 68.1 CPU s.

**Cause.** The 5 ps largest step fixes the number of time points (6032 in both runs), and the four drivers are a small share of the work at each point beside ring_core, its buffers, loads and bias. The input stage also read every band about 0.1% slower than the full driver (2.8125 against 2.8155 GHz at band 16).

**Fix.** The pump bench keeps the full spine, and its gain run reads three windows a band instead of four. On one netlist at tt that took the gain run from 267 to 165 CPU s, and Kvp moved from 0.5028 to 0.5010 GHz/V at the 2.8 GHz channel's band and from 0.5522 to 0.5519 GHz/V at the 3.2 GHz channel's.

**Run.** Scratch bench scan at tt, and its deck rerun by hand with the full spine. The pump bench at tt before and after the change, back to back on the same cell netlist.
