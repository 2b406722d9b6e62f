# div: the worse output period was judged against the wrong ratio

**Symptom.** Reading the ratio lines of the div testbench while shortening it, the choice between its two measured output periods compared each against 8 (sel8 high) and 7 (sel8 low), while the periods read near 32 and 28 input cycles.

**Cause.** Both periods lie far above 8, so the comparison always kept the longer one. A short count (31 and 32, say) would have printed 32 and passed.

**Fix.** Each period is now compared against the ratio it must hold, 32 or 28, and the one farther from it is printed. No run had shown two unequal periods, so no figure changed.

**Run.** div through signoff sim at tt, ss and ff at -40 °C, at tt at 27 °C and at ss at 125 °C, each printing its three div edge times, which are 10.00 ns apart at both channels.
