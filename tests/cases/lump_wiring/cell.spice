* a two-node cell with a kit inverter
.subckt cell p0 n0 a vss
XR1 p0 vss vss rppd w=1u l=1u
XR2 n0 vss vss rppd w=1u l=1u
XI1 a p0 vdd vss sg13g2_inv_1
XM1 p0 a vss vss sg13_hv_nmos w=10u l=1u ng=4 ad=2p as=3p pd=20u ps=24u $ a sink
XC1 p0 xp00 cap_cmim w=1u l=1u
XM2 xp00 a vss vss sg13_lv_nmos w=1u l=0.13u
.ends cell
