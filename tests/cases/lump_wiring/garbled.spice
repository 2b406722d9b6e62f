* a capacitor with an unreadable value
.subckt cell p0 n0 a vss
C0 p0 vss 2q
.ends cell
