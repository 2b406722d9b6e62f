# aux_load: dummy clock pair above the kit's vce_max

**Symptom.** The dummy's clock-pair devices had their collectors on vdda. The off device saw two Vbe from its tail to the supply, 1.76 V at tt, 1.65 V at ss and 1.85 V at ff in a scratch comparison against a cml_div2, and 1.83 V at tt, 1.73 V at ss and 1.92 V at ff in the vce bench.

**Cause.** In cml_div2 the clock-pair collectors are the emitters of the track and hold pairs, about one Vbe below vdda. The dummy copied the clock pair but not that load.

**Fix.** Each side's clock-pair collectors go to an HBT diode from vdda (XQDP, XQDN), so they sit one Vbe down, as in cml_div2. The clock-pair Vce is now 1.18 to 1.21 V, against 1.15 to 1.17 V in cml_div2's own master pair, and the dummy's largest Vce is its input follower's (1.32 to 1.37 V in the vce bench), as in cml_div2. The aux_buf output it loads matches the one loaded by a cml_div2 within 0.5 mV of swing and 0.01 ps of edge time at tt, ss and ff, as the old dummy did.

**Run.** A scratch testbench of three aux_buf on one ring-like source, loaded by a cml_div2, the old dummy and the new one, at tt, ss and ff; the vce bench at tt, ss, ff and ss at -40 °C.
