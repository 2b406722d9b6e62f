# sign-off configuration: goals on bench figures measured nothing

**Symptom.** The .ci/run on a clean clone of the commit that repaired the ring ended in SIGNOFF FAIL: the goals osc.startup_ns and osc.vce_max_v "measured no figure", although the osc bench printed both at every corner.

**Cause.** A [[goal]] judges the run's own figures (the rows' spec.* figures and the reported ones), not a bench's printed values. A bench figure is judged only through a [[spec]] row.

**Fix.** The two figures are the project's own rows in the ring's part of the configuration (ring_startup, ring_vce); ring_vce is listed in signoff/pending while it is unmet.

**Run.** .ci/run on a clean clone; then signoff sim of the osc bench at tt, ss and ff with the rows.
