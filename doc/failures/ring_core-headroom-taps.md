# ring_core: followers from a tap on the load give headroom but break the buffers' Vce

**Symptom.** The present ring misses its range at slow and cold, because its tail node averages 0.32 V and the tail sinks leave saturation. Giving the tails headroom met the range at every corner and at -40 °C, but raised the Vce of the blocks that the ring drives past 1.6 V.

**Attempt.** Each follower's base was taken from a tap at 0.6 of its load instead of the node, so the pairs' emitters and the tail node moved up by about 0.4 of the swing. The band bank was scaled by 0.78 and the Gm's sink and source halved to keep the step per cell and Kvp, and the osc bench's slowest window became 1/1.5 GHz.

| Corner | Low (GHz) | High (GHz) | Overlap | aux_buf Vce (V) | spine_drv Vce (V) |
|---|---|---|---|---|---|
| tt | met | met | met | 1.613 | within 1.6 |
| ff | met | met | met | 1.762 | 1.65 |
| ss, -40 °C | 1.684 | 3.560 | 28.2% | | |

**Cause.** The tap lowers the followers' outputs, so aux_buf's and spine_drv's pairs take a lower common mode while their collectors stay where they were. Kvp also moved with the corner (-33% at ss and +34% at ff against the present ring).

**Outcome.** Not adopted, because hbt_vce_outside_ring is met today. Lowering aux_buf's and spine_drv's collectors and recentring Kvp at every corner would be needed first, with the whole loop run again.

**Run.** Scratch copy of the tree, signoff sim of osc and vce at tt, ss and ff and of osc at tt and ss at -40 °C.
