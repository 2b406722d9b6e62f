* ==============================================================================
* ring_div_fit.spice       ring_core and divider, fitted at the corner
* ==============================================================================
* The settling run of the loop bench stands this model in for ring_core, its
* buffers and the feedback divider, as the specification's split form allows.
* Every parameter comes from the ring characterisation of the same run. The
* output stage is the kit's buffer, so div has real edges and drive.

.subckt ring_div_fit vp
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ div vddl vss
+ fmid=3.2g kvp=0.5g vcm=1.25 dfcell=10meg code0=15 tau=100n ndiv=32 phase0=0.5 sharp=70
+ code_start=15 direct=1 share1=0 tau1=1n share2=0 tau2=10n

* ------------------------------------------------------------------------------
* Tail code behind the DAC's pole
* ------------------------------------------------------------------------------
* min and max, not limit: limit() read zero here without an error
Bcount   count vss V = min(max(v(c1)/v(vddl),0),1) + min(max(v(c2)/v(vddl),0),1) + min(max(v(c3)/v(vddl),0),1) + min(max(v(c4)/v(vddl),0),1) + min(max(v(c5)/v(vddl),0),1) + min(max(v(c6)/v(vddl),0),1) + min(max(v(c7)/v(vddl),0),1) + min(max(v(c8)/v(vddl),0),1) + min(max(v(c9)/v(vddl),0),1) + min(max(v(c10)/v(vddl),0),1) + min(max(v(c11)/v(vddl),0),1) + min(max(v(c12)/v(vddl),0),1) + min(max(v(c13)/v(vddl),0),1) + min(max(v(c14)/v(vddl),0),1) + min(max(v(c15)/v(vddl),0),1) + min(max(v(c16)/v(vddl),0),1) + min(max(v(c17)/v(vddl),0),1) + min(max(v(c18)/v(vddl),0),1) + min(max(v(c19)/v(vddl),0),1) + min(max(v(c20)/v(vddl),0),1) + min(max(v(c21)/v(vddl),0),1) + min(max(v(c22)/v(vddl),0),1) + min(max(v(c23)/v(vddl),0),1) + min(max(v(c24)/v(vddl),0),1) + min(max(v(c25)/v(vddl),0),1) + min(max(v(c26)/v(vddl),0),1) + min(max(v(c27)/v(vddl),0),1) + min(max(v(c28)/v(vddl),0),1) + min(max(v(c29)/v(vddl),0),1) + min(max(v(c30)/v(vddl),0),1) + min(max(v(c31)/v(vddl),0),1)
* The operating point starts the pole at code_start, the preset word's mean
* code, as if the modulator had run at it; the lines themselves start at its
* whole part.
Bpole    vss code I = time > 0 ? 1n * (v(count) - v(code)) / tau : 1u * (code_start - v(code))
Cpole    code vss 1n

* ------------------------------------------------------------------------------
* Kvp step response
* ------------------------------------------------------------------------------
* A direct share and two lags, the shares summing to one. A negative direct
* share gives the measured wrong-way start. Both lags start at vp.
Blag1    vss lag1 I = 1n * (v(vp) - v(lag1)) / tau1
Clag1    lag1 vss 1n
Blag2    vss lag2 I = 1n * (v(vp) - v(lag2)) / tau2
Clag2    lag2 vss 1n
Btuned   tuned vss V = direct * v(vp) + share1 * v(lag1) + share2 * v(lag2)

* ------------------------------------------------------------------------------
* Phase in divider cycles
* ------------------------------------------------------------------------------
* The operating point pins the phase at phase0; from then on it integrates
* the fitted frequency over N.
Bphase   vss phase I = time > 0 ? 1n * (fmid + kvp * (v(tuned) - vcm) + dfcell * (v(code) - code0)) / ndiv : 1u * (phase0 - v(phase))
Cphase   phase vss 1n

* ------------------------------------------------------------------------------
* Divider output
* ------------------------------------------------------------------------------
Bedge    edge vss V = v(vddl) * 0.5 * (1 + tanh(sharp * sin(2 * pi * v(phase))))
Xout     div edge vddl vss sg13g2_buf_1

.ends ring_div_fit
