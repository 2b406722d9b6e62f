# characterise: last Kvp read past the end of the run

**Symptom.** The first run of the characterisation at tt stopped with "no ring period read at 101.00 ns" after its tuning run had finished.

**Cause.** The tuning run ended 0.3 ns after the last read, 20 ns after the 3.2 GHz band's vp step down. Every ring period is dated at its middle, so the last period that ends inside the run is dated about half a period (0.16 ns) plus the time to the next crossing before the end, and the read at 20 ns fell after it.

**Fix.** The tuning run and the pump bench's gain run end 0.6 ns after their last read, which leaves at least one whole period past it.

**Run.** signoff sim at tt of a scratch command bench that calls characterise() without its noise runs (full spine lines, the reduced line not yet present).
