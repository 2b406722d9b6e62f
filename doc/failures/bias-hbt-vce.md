# bias: core HBTs above the kit's vce_max

**Symptom.** An operating point swept from -40 to 125 °C at each corner gave the CTAT device XQC1 1.84 V collector to emitter at ss and -40 °C, 1.78 V at tt and 1.73 V at ff, and the PTAT x8 devices XQP2A to XQP2H 1.77 V at ff and 125 °C, against the 1.6 V vce_max of npn13G2.

**Cause.** The x8 collectors sat on the PMOS diode XMP1, one Vsg below vdda, so their Vce rose with the supply. XQC1's collector drives the follower XMC1, so it sat one Vbe plus one Vgs above vss, and both grow in the cold and at the slow corner.

**Fix.** NMOS cascodes (XMKP on the x8 collectors, XMKC on XQC1) share one gate line, vcn. It is made by a PTAT copy (XMNB) into a narrow NMOS diode (XMND) on an HBT diode (XQND), so the cascodes hold both collectors about one Vbe above vss and track it over temperature. The largest Vce in the bias is now 0.84 V at every corner and temperature, with at least 0.57 V across each cascode. The branch adds 8 µA.

**Run.** Scratch operating-point sweeps of the bias with the bias bench's receiver diodes at tt, ss and ff, from -40 to 125 °C, before and after. The vce bench at tt, ss, ff and ss at -40 °C.
