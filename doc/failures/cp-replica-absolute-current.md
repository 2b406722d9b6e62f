# cp: pump current below (code+1)·12.5 µA

The first cut gave 11.9 µA at code 0, 183.6 µA at code 15 and 353.7 µA at code 31 in the cp bench at tt, against 12.5, 200 and 400 µA.

The bank cells ran at a drain voltage of 0.21 to 0.28 V set by the cascode bias, while the ibcp diode sat at its gate voltage of about 0.83 V. The 1 µm cells were then close to their knee, and channel-length modulation cost 8 to 12%. UP and DN were not affected, because the PMOS sources copy a replica bank at the same drain voltage (mismatch 0.05% at Vcm).

The reference cells now sit below copies of a bank's cascode, steering switch and bit switch, with their gate taken from the top of that stack, so their drain follows the bank cells' drain at the cascode's code-15 density. The cascode bias was raised from 0.3 V to 0.55 V above its diode so that the cells stay clear of their knee at code 31. The cp bench at tt then gives 12.66, 50.55, 200.6 and 396.5 µA at codes 0, 3, 15 and 31 (+1.3% to -0.9%), with mismatch under 0.1% at Vcm and over ±0.4 V.
