# ring_tune: Gm reference divider adds noise at vp

**Symptom.** A `.noise` run of v(vp, vref) at ff read 68 nV/sqrt(Hz) at 1 MHz against 7.5 nV/sqrt(Hz) from Rp alone. The Gm's vref came from two 50 kohm rppd with 1.3 pF, so its 20 nV/sqrt(Hz) reached the Gm up to a pole near 5 MHz.

**Cause.** A plain RC divider must trade its pole against its power-up settling. A pole in the low kHz would take several hundred microseconds to settle after the supply ramps.

**Fix.** The divider is now 2 Mohm on each side with equal capacitance to vdda and to vss (compensated), so vref follows vdda/2 through the supply ramp at once while the resistors' noise is filtered near 8 kHz. The top cap is about 4% larger to balance the Gm gate and the resistors' substrate capacitance. Without that trim the error after a 2 us ramp was 10 mV, decaying with the 20 us time constant of the filter.

**Run.** ring_tune with bias through a 2 us ramp of vdda at tt, vref against vdda/2 over 40 us, and `.noise` of vref at tt.
