# ring_core: floorplan wire loads cut the range

**Symptom.** With the tails at 3.6 times the diode, 420 ohm loads and a 1.2 x 3.2 um bank unit, the ring covered 2.19 to 4.06 GHz at tt, 3.46 GHz at the top at ss and 2.63 GHz at the bottom at ff with the old estimated wire loads (8 fF on a ring node, 3 fF on a follower output and a tail). Wire loads from a first floorplan estimate (20, 11 and 11 fF) dropped every frequency by about 17%, and a compact floorplan's (12, 9 and 7 fF) still left the top at ss at 3.19 GHz.

**Cause.** The followers' 0.4 mA sinks set the falling edge of each follower output: 0.4 mA into about 40 fF of pair bases and wire is near 10 V/ns, so a 0.9 V edge took most of a half period at 3.3 GHz. More tail current alone moved the top little.

**Fix.** Follower sinks of 0.8 mA (160 um), tails at 4 times a 0.8 mA diode (about 3.2 mA), 360 ohm loads, and a 1.2 x 3.8 um bank unit for the bottom at ff. With the compact floorplan's wire loads the ring covers 2.04 to 4.07 GHz at tt, reaches 3.47 GHz at ss and 2.45 GHz at ff (ring runs, settled). The ring's current rises to about 21 mA.

**Run.** Ring runs at tt, ss and ff, band 31 code 27 and band 0 code 3, made while designing; the osc bench at each corner.
