# cp: Vcm buffer out of current at code 31

Once the pump reached its full 400 µA at code 31, the cp bench at tt gave 8.5% mismatch over ±0.4 V, against 3.4% before. The mismatch came from the UP state at vp = Vcm - 0.4 V. There the Vcm buffer must source the whole pump current into the dummy side plus the 80 µA that Rp carries at 0.4 V, but its PMOS source (XMP3) delivered only 400 µA, so vdum fell to 1.09 V.

XMP3 now carries 550 µA (22 units of the 25 µA bias). The mismatch at code 31 over ±0.4 V is 0.09% at tt.
