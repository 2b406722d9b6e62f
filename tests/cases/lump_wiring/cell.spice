* a two-node cell with a kit inverter
.subckt cell p0 n0 a vss
XR1 p0 vss vss rppd w=1u l=1u
XR2 n0 vss vss rppd w=1u l=1u
XI1 a p0 vdd vss sg13g2_inv_1
.ends cell
