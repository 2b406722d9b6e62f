# osc: band overlap below 20% with fast devices and slow passives

**Symptom.** The osc bench with ff MOS devices and HBTs (bcs) but resistors and capacitors at wcs (2.625 V, -40 °C) gave an overlap of 19.2% between bands 30 and 31, against the row's 20%. Every other row held (lowest 1.822 GHz, highest 4.039 GHz, tail pole 1.263 MHz, start-up 6.89 ns). The next pairs down were 23.8% (29/30) and 26.1% (28/29), and the same pair reads 34.7% at ff.

**Cause.** The bank is binary with one unit cap, so the step between adjacent bands is largest at the top of the bank, where the node carries the least capacitance. At this crossing the cap_cmim units are 10% above typical while the HBTs' own junction capacitance is at its smallest, so the unit is a larger share of the node at band 31. The step from band 30 to band 31 at code 3 grew to 3.7%, against 3.0% at ff and 2.9% at tt. The span of codes 3 to 27 stayed at 4.5% of the band's frequency, as at every corner, so the overlap fell to 19.2%. The range also moved down as a whole (1.82 to 4.04 GHz, against 2.48 to 4.82 GHz at ff) because the ring's temperature-compensated reference is set across rppd resistors, which are 10% high here.

**Fix proposed.** The top pairs need more overlap in hand, because the corners alone leave only 35% there. Either the span of codes 3 to 27 is widened by about a fifth (larger DAC cells, still inside the 12 MHz a cell budget, which stands at 7.5 MHz here), or the bank gets a finer step where the node is lightest (for example a smaller unit on the top bands, or a fixed cap on each node that dilutes the unit's share). The case must then be kept as a row, because the locked corners never pair slow passives with fast devices.

**Run.** osc bench through signoff sim with a scratch configuration whose corner is process ff, hbt bcs, res and cap wcs, 2.625 V and 1.26 V, -40 °C (337 CPU s). The band curves are the bench's own log lines, compared with the ff and tt runs of the same bench.
