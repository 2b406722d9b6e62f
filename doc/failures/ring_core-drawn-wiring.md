# ring_core: the first drawing ran at 2.36 GHz in the top band

**Symptom.** The first drawn ring_core passed DRC and LVS but its extracted netlist ran at 2.355 GHz at tt in band 31 at code 27 (core bench), against 4.71 GHz for the bare schematic and 4.04 GHz for the schematic with its estimated wire loads. Its ring nodes carried 31.5 to 34.2 fF of wiring, the follower outputs 50 to 61 fF and the tails 67.5 fF, against the 12, 9 and 7 fF of the estimate.

**Cause.** Every stage stood in one row of ten HBT slots with the pair and follower devices of both sides interleaved, so the p, n, fp and fn buses each spanned the whole 67 um row, ran side by side 0.4 um apart and crossed the tail region to the next stage. The fp and fn buses shared 23.9 fF between them and the p and n buses 11.3 fF, and both pairs swing in opposite directions, so that coupling counts twice. Scratch runs on the extracted netlist with the wiring of one node group taken out gave 3.84 GHz without the ring nodes' wiring, 3.55 GHz without the follower outputs' and 3.42 GHz without the tails'.

**Fix.** The stage was redrawn as an L on one 7.11 um slot grid in the inner corner of its quadrant: the followers in two columns along the edge that faces the next stage, the pairs in two rows along the edge that faces the previous one, clamps and loads in the corner. Each link is one straight lane of about 16 um, n and p wiring keep one slot apart, and the fp and fn lanes leave from different rows. That brought the ring nodes to 28 to 34 fF and the follower outputs to 19 to 20 fF, with 0.5 fF between fp and fn, and 3.36 GHz at tt and 2.92 GHz at ss.

The rest is wiring that a drawn ring carries, so the core was re-tuned for it. The tail current was scaled by 1.3 (tail 2.6 times the diode, the Gm devices with it) and the loads by 1/1.5 (1.5 um wide, about 240 ohm), for about 1 V of swing, still above the clamp, and the follower sinks widened by 1.5 to 1.2 mA at code 15. The wiring also raises the ring's fixed capacitance against its bank, so the bank's range shrank: with the bank unchanged, band 0 at code 3 ran at 2.92 GHz at ff, above the 2.7 GHz of range_low, while band 31 at code 27 reached only 3.42 GHz at ss. The bank's capacitors and switches were therefore widened by 1.4 (1.68 um caps). The DAC cells' current was first widened with them by 1.4 (0.95 uA), which kept the overlap near 40% but made the EFM3's frequency bursts as large as 50.3 ppm over 10 cycles in the model at tt, so lock_time, which counts them against its 50 ppm, read 282.6 us at tt and 15.8 us at ss (model bench, CI run of commit b926d67, stopped). The DAC cells now carry 1.2 times their former current (0.83 uA, ring_tune's reference diode 1.2 times narrower).

**Run.** Core bench at tt, ss and ff on the extracted netlist of each drawing, scratch runs of the core deck on copies of the extracted netlist with one node group's capacitors removed or with the loads, tails and sinks scaled, and the osc bench at tt, ss and ff on the schematic with the drawn wiring lumped per net before and after the bank was widened.
