# cp: filtered Vcm displaced at power-up

**Symptom.** With the Vcm divider behind two triode NMOS devices (about 2 MΩ) and 2 pF from Vcm to each rail, a 2 µs VDDA ramp at ss left Vcm 18.7 mV above the divider at 5 µs and 8.4 mV above it at 20 µs. Its time constant is about 17 µs at ss.

**Cause.** The Vcm buffer's input gate and the filter devices' gates add capacitance from Vcm to nodes that rise with VDDA, so the split capacitor did not start Vcm at half VDDA. The start of the bias lifts the buffer's tail after the ramp and adds a further kick through the input device's gate.

**Fix.** The lower capacitor is 3% larger than the upper one (37.5 µm against 37 µm a side). Vcm then stays within 5.7, 8.2 and 9.3 mV of the divider at ss, tt and ff after the ramp, within 2.9, 2.0 and 0.8 mV at 20 µs, and within 0.9, 0.3 and 0.03 mV at 40 µs. The filter's own noise is above the divider's at 10 kHz (about 130 nV/√Hz at ff), but it falls with frequency and carries far less phase noise inside the loop bandwidth than the unfiltered divider's flat 17 nV/√Hz.

**Run.** Power-up transient deck (bias, lvl_up, cp, ring_tune, VDDA ramped over 2 µs, 40 µs) at ss, tt and ff, about 10 CPU s each.
