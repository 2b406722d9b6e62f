# ring_core: a long PMOS mirror took the DAC's headroom

**Symptom.** With the DAC filter moved to the PMOS mirror's gate line, the top band at code 27 fell from 3.73 GHz to 3.09 GHz at tt.

**Cause.** The summing diode and its copy were made 20/4 um to lower gm/I against the filter resistor's noise. At 200 uA that needs a source-gate voltage near 2.3 V, so the summing line fell to about 0.2 V and the DAC's steering switches could no longer carry their cells' current.

**Fix.** The mirror keeps 40/1 um, whose Vsg leaves the summing line well above the cells' steering switches.

**Run.** Ring run at tt, band 31, code 27, made while designing.
