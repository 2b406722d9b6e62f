# loop bench: ring characterisation at a 6 ps step read 0.16% slow

**Symptom.** At band 22 and code 15 the ring characterisation read 3.1626 GHz with a 6 ps step cap and 3.1676 GHz with 3 ps, a 5 MHz gap, or 0.6 of a DAC cell.

**Cause.** The trapezoidal rule's phase error of an oscillator grows with the square of the step, (omega h)^2/12, about 0.12% at 6 ps and 310 ps periods. The fitted ring is preset from this figure, and the ten cycles on transistors start from it, so a step that differs between the two runs leaves a frequency error of that size.

**Fix.** The characterisation runs at the 5 ps cap of the transistor loop, so both runs share the same error.

**Run.** Ring characterisation at tt with 3 ps and 6 ps caps.
