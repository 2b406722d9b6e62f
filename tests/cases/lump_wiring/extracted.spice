* cell, extracted
.subckt cell p0 n0 a vss
XR1 p0 vss vss rppd w=1u l=1u
C0 p0 vss 2f
C1 n0 vss 3f
C2 p0 n0 1.5f
C3 a p0 0.5f
C4 net_1_2 vss 0.25f
C5 p0 xp00 0.75f
C6 xp00 vss 0.4f
.ends cell
