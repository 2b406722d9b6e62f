# characterise: negative ISF mean refused by the model at ss

**Symptom.** The model bench at ss measured every block and then stopped with "ring_isf_dc must not be negative".

**Cause.** The ISF run at ss, band 30, code 15 read Γrms 0.951 and a mean of -0.052, while tt reads +0.088. The mean of the ISF of one node of a differential ring lies near zero, and its sign is not fixed. The model takes the mean only as its square, for the flicker upconversion, and its figure check refuses a negative value.

**Fix.** The model's figure check accepts either sign of the mean, and the characterisation writes the signed mean.

**Run.** The model bench at ss through signoff sim (schematic, reduced spine lines); the check was changed after that run.
