# bias: cascoded PTAT core lost its drift balance

**Symptom.** With the core HBTs cascoded, the ring reference drift from -40 to 125 °C rose from 0.51% to 0.93% at tt and from 0.41% to 1.16% at ff, and the pump reference drift from 0.53% to 0.96% at tt. The start-up, settling, noise and output currents hardly moved.

**Cause.** Before the cascode the x8 devices ran 0.6 to 0.9 V more Vcb than the unit device XQP1, and the shares had been set with the extra collector current this gave them. With both collectors near one Vbe the PTAT voltage across XRP1 fell at ff by 1.3% at 125 °C and by 0.4% at -40 °C, so both references drooped on the hot side.

**Fix.** The PTAT and CTAT shares of both outputs were refitted from a two-point sweep of the PTAT width at tt, ss and ff, for the least worst drift with the tt value held: XMSP and XMPP 24.5 µm, XMSC and XMPC 47.5 µm. The ring reference drift is now 0.59% at tt, 0.77% at ss and 0.81% at ff, and the pump reference drift 0.61%, 0.66% and 0.69%. The rest is curvature, which the shares cannot take out.

**Run.** Bias bench at tt, ss, ff and the two crossings before and after; a scratch sweep of the PTAT share width at tt, ss and ff.
