# cp: noise at vp above the pump's share of the jitter budget

**Symptom.** A `.noise` of v(vp, vref) with the pump idle at code 15, the real bias on ibcp and the Gm's input on vp gave 427, 141, 73 and 61 nV/√Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz at tt (463, 156, 85 and 77 at ss; 383, 125, 63 and 51 at ff). Rp alone gives 7.5 to 11 nV/√Hz.

**Cause.** The PMOS source of Icp feeds vp at every moment and bank A takes it back, so both put their noise on vp at full duty. The replica bank's and the replica diode's noise reach vp through the mirror. At 1 MHz the largest terms at ff were the replica diode XMPR and the source XMPV (25 nV/√Hz each), the code-15 units of bank A and the replica bank (19, 13 and 9 nV/√Hz for 8, 4 and 2 units), the Vcm buffer's mirror load XMN4/XMN5 (15 nV/√Hz each), and the two Vcm divider legs (12 nV/√Hz each). Below 100 kHz all of the transistor terms were mostly flicker. The noise of the ibcp line reaches bank A and the replica bank alike and cancels at vp.

**Fix.** The bank, replica and reference units went from 5/1 µm to 10/2 µm and the PMOS sources from 120/0.5 µm to 240/1 µm, four times the area at the same overdrive. The Vcm buffer's mirror load went from 2/1 µm to 2/4 µm and its input pair from 10/1 µm to 20/2 µm. The Vcm divider is filtered by two triode NMOS devices and 4 pF split between the rails. The densities became 269, 84, 57 and 57 nV/√Hz at tt (297, 92, 67 and 71 at ss; 232, 77, 49 and 47 at ff). The thermal noise of the source and of the bank units now sets the 1 MHz figure, and lowering it needs more overdrive than the headroom at vp = Vcm ± 0.4 V allows.

A wider input pair (60/2 µm) took the ss density at 1 MHz from 67 to 63 nV/√Hz, but its gate capacitance kicked the filtered Vcm by 33 mV when the bias started, and it was not kept.

**Run.** `.noise` decks at tt, ss and ff with the bias block, lvl_up, cp and ring_tune (about 4 CPU s each), and the cp bench's own `.noise` (bench current references) at each corner.
