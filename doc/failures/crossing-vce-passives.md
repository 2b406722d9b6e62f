# vce: the whole-IP deck does not run with passives against devices

**Symptom.** The vce bench ran through at ss with -40 °C and stopped at both crossings of passives against transistors, so neither hbt_vce row was measured there.

| crossing | what stopped |
|---|---|
| ff devices and HBTs, resistors and capacitors wcs, 2.625 V, -40 °C | operating point: dynamic gmin, true gmin and source stepping all failed, then "Transient op failed, timestep too small" |
| ss devices and HBTs, resistors and capacitors bcs, 2.375 V, 125 °C | the operating point converged after dynamic gmin stepping, then "Timestep too small" at 0.28 ns on aux_buf xqa1 of the first dummy |

Both logs carry "The temperature limiting function received NaN" from the HBTs' self-heating during the operating-point iterations.

**Cause.** Not found. The second case is the stall at 125 °C that also stops the osc and vce benches at fast and hot (failure notes crossing-osc-fast-hot and vce-ff-hot-crossing). The first is a cold operating point, where the osc bench at the same crossing did converge, so it is a property of the whole-IP deck, not of the ring alone. At ss and -40 °C the bench gave 2.272 V on ring_core (row missed, as at every locked corner) and 1.527 V outside the ring, on aux_buf.

**Fix proposed.** A start for the whole-IP deck that does not rest on a cold operating point solve (a supply ramp, or nodesets from a converged point), and the step treatment that the osc bench needs at 125 °C, applied here too.

**Run.** vce bench through signoff sim at ss with `--at temp=-40` (32 CPU s), and with a scratch configuration at the two crossings (19 and 15 CPU s, stopped).
