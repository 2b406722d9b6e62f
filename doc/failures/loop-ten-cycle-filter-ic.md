# loop bench: the tail filter held at the word's mean stops the operating point at ff

**Symptom.** At ff the start run of the ten cycles ended with "Transient op failed, timestep too small" (trouble at xtop.xring.xq0a1) when the deck held the tail filter node xtop.xtune.sumf at 0.998978 V, the word's mean code between 1.000164 V (code 18) and 0.997954 V (code 19). The same deck without that .ic solved its operating point and ran. At tt the held node solved and moved only 0.1 mV in the first 12 ns.

**Cause.** Not found. The held node is 1.2 mV from the value that the DAC's whole code gives, so the operating point itself is hardly moved; the failure comes from ngspice's way of holding the node during the operating point at ff.

**Fix, partial.** When the start run fails with the filter held, the bench runs the start and the ten cycles with the filter at the whole code, and prints tail_filter_at_mean = 0, so that the drift of a fraction of a cell can be told apart. A start that keeps the filter at the mean at ff is still needed.

In a later run at ff the same hold at 0.998899 V (the word 38036, codes 18 and 19 at 1.000164 and 0.997954 V) solved its operating point and the ten cycles ran with tail_filter_at_mean = 1, so the failure depends on the held value and is not a property of the corner. A .nodeset is no way out, because the filter node has one DC solution and the operating point would return it to the whole code's voltage.

**Run.** Loop bench at ff (`signoff sim`, scratch runs ff2 and loop2/ff), start.sp, and the same deck without the filter's .ic run by hand (start_noic.sp).
