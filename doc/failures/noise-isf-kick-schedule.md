# noise: ISF kicks bunched in phase, and a period that drifts after the probe

**Symptom.** The first ISF runs (band 22, code 15, tt, ring with its buffers, dummies and four spine drivers) placed 20 kicks into p0 at fixed times, first every 2 ns plus a golden-ratio share of 0.45 ns, then at seeded random spacings. For some periods between 2.2 and 4 GHz the fixed times put every kick in half a period, and at the tt period the samples left gaps of 0.24 to 0.26 of a period, across which Γ's narrow peaks (about 0.3 rad wide) were missed or caught by chance: Γrms read 0.71 to 0.95 from run to run. Half-charge kicks compared with the full kicks' Γ interpolated at their phase missed by 23 to 37%, because they landed in those gaps. Kicks 0.9 to 1.3 ns apart scattered by up to 0.9 in Γ between neighbouring phases. The first run took 231 CPU s at a 2 ps step cap.

**Cause.** The deck is written before the ring's period is known, and any fixed spacing aliases against some period in the bands' range. A PWL source altered during a paused transient keeps its old points, while one altered between two transients takes the new ones. When the period was read in a probe run from 3.5 to 5 ns, it was 0.4% short of the settled one (the tail nodes still settle from the start), which over 150 periods of kicks bunched their phases again (a gap of 0.57 of a period). The cost follows the simulated time, about 3.8 CPU s a ns at 2 ps and 2.0 at 5 ps.

**Fix.** A probe transient to 6.5 ns reads three windows of three periods and extrapolates their geometric approach (318.10 ps against 318.03 ps read later at 12 to 14 ns), the kick source is altered from that period, and a second transient steps the 20 full kicks a twentieth of a period apart, each 1.3 ns of whole periods after the last. Six half-charge kicks sit whole periods ahead of a partner at the same phase, and the linearity check fits the ratio of their shifts to the partners' over the pairs, weighted by Γ. One least-squares fit of the whole edge train, a slow drift and a step at every kick, gives the shifts. The step cap is 5 ps, which holds the run to 92 CPU s at tt, 91 at ss and 120 at ff.

The half kicks then read Γ to about ±0.1, and near Γ's narrow peaks they read up to 30% more than half of their partner's shift, so the ratio was 12% from half at tt, 6% at ss and 2% at ff (17%, 7% and 1% with the kicks 1.6 ns apart). The check is held to 20%. A 3 ps cap at ss read 12% in 143 CPU s, and a 2 ps cap would take about 200 CPU s a corner.

**Run.** isf() at tt: 2 ps and 5 ps caps with fixed, seeded and measured-period schedules (88 to 231 CPU s each), and the two-run deck at tt, ss and ff through signoff sim.
