# osc: the bench stops at fast, hot and low supply

**Symptom.** The osc bench with ff devices (MOS ff, HBT, resistors and capacitors bcs) at 125 °C and 2.375 V and 1.14 V stopped after 8 CPU s with "Timestep too small" at 1.32 ns, on the clamp xring.xd3p, during the ring's start-up. None of its rows was measured.

**Cause.** Not found. It is the same stall of the VBIC HBTs' step control at 125 °C that stops the vce bench at ff and 125 °C and that the drift run works around with a 3 ps cap. Short runs of the bench's own netlist (band 31, code 27, 4 ns) separate it as follows.

| change from the bench | result |
|---|---|
| none (5 ps cap) | stops at 1.48 ns, ring pair xq0a1 |
| self-heating off on the eight clamps | stops at 0.28 ns, clamp xd2n |
| self-heating off on every HBT | stops at 0.33 ns, aux_buf xqb1 |
| HBTs at typical | stops at 0.66 ns, aux_buf xqa1 |
| MOS at typical | stops at 1.08 ns, ring pair xq0b1 |
| 85 °C | runs through |
| 3 ps cap | runs through |
| 2 ps cap | runs through |

Self-heating is therefore not the cause. The whole deck with a 3 ps cap passed the start-up but stopped at 27.04 ns, on aux_buf xqb1 of the second dummy, at the band step from 22 to 21. Up to there it read the code-27 curve from 4.767 GHz (band 31) to 3.895 GHz (band 22), within 1.1% of the same bands at ff. The slow-device, fast-passive crossing at 125 °C stopped at the same instant on the same kind of device, so the band-bit edges look like the trigger. With the band bits' edges slowed from 60 ps to 300 ps (3 ps cap) it stopped again at 27.16 ns, on aux_buf xqa1 of the third dummy, at the end of the slower edge. The stall therefore sits on the breakpoint where the band bit's ramp ends, not on the speed of the edge.

**Fix proposed.** The bench must run at this crossing before its rows can be judged. The low end of the range is the row at risk there, and it was not reached. A 3 ps cap clears the start-up. For the band steps, the bench can drive the band bits without a breakpoint at the end of each edge, for example through a kit inverter or an RC of rppd and cap_cmim, which is closer to the logic's real drive. A 2 ps cap on the whole deck at 125 °C (about two and a half times the CPU) is the fallback. Each must be tried on the whole deck.

**Run.** osc bench through signoff sim with a scratch configuration whose corner is process ff, hbt, res and cap bcs, 2.375 V and 1.14 V, 125 °C (8 CPU s, stopped). Eight 4 ns runs of its netlist (4 to 17 CPU s each), and the whole deck by hand with a 3 ps cap, with 60 ps band edges (72 CPU s, stopped) and with 300 ps band edges (69 CPU s, stopped).
