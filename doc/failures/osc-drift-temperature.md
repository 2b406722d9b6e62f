# osc bench: drift runs left at the corner's temperature

**Symptom.** The rewritten osc bench printed a drift of 0 ppm/K at tt, and the log showed every analysis at 27 C.

**Cause.** The drift runs set `option temp` before `reset`. The reset reloads the deck with its own .temp, so both drift runs ran at the corner's temperature.

**Fix.** Each drift run sets `option temp` after its reset. A run's temperature can be checked in the log line "Doing analysis at TEMP".

**Run.** signoff sim of the osc bench at tt, twice.
