# model: the spread pump kick made the report four times slower

**Symptom.** With the pump kick spread over the periods by an explicit list of shares, cut where the remainder fell below 1e-12 (12 shares at a 39 MHz ripple pole), the report on the example took 216 CPU s against the 60 s it may use inside the model bench.

**Cause.** The cycle loop summed every share against the kicks of the last 12 edges in Python at each of about 1.7 million cycles.

**Fix.** Once the Kvp step response has settled, vp alone decays, so the shares fall by a = exp(-2π·f_ripple·T) a period from there on. The kick is kept as the shares of the first few periods (two at 20 ns of step response) and one geometric tail, which both loops use exactly. The report takes 35 CPU s.

**Run.** `python3 -m arnica.report tests/cases/model_characterisation_example.json` from model/, with /usr/bin/time.
