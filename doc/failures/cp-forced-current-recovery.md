# cp: forced current read low while the Vcm buffer recovers

The first measurement of the forced pump averaged the current into the held vp node over 10 to 20 ns after the force was asserted, and read 3.9% (UP) and 7.3% (DN) below the static Icp at tt. The Vcm buffer takes about 40 ns to bring vdum back to Vcm after a forced step, and meanwhile Rp carries (vdum - Vcm)/Rp into vp, about 12 µA at 10 ns. In a 200 ns run the settled forced current was 201.1 µA (UP) and 200.1 µA (DN), within 0.3% of the static 200.6 µA.

The cp bench now removes Rp's current, from the averaged vdum and the Rp measured in the same run, instead of running the force for 200 ns. The forced current then agrees with the static Icp within 0.25% at codes 3 and 15 at tt. In the trim itself each forced state lasts 2000 reference cycles, so the recovery does not affect the count.
