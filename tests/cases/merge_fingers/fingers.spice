* three fingers of one sink, one turned, an end finger, a switch and a capacitor
.subckt cell d g s vss
X1 d g s vss sg13_hv_nmos ad=3.781p pd=20.28u as=3.781p ps=20.28u w=19.9u l=1u pre_layout=0
X2 s g d vss sg13_hv_nmos ad=3.781p pd=20.28u as=3.781p ps=20.28u w=19.9u l=1u pre_layout=0
X3 d g s vss sg13_hv_nmos ad=3.781p pd=20.28u as=3.781p ps=20.28u w=19.9u l=1u pre_layout=0
X4 d g s vss sg13_hv_nmos ad=3.781p pd=20.28u as=6.766p ps=40.48u w=19.9u l=1u pre_layout=0
X5 s g d vss sg13_hv_nmos ad=6.766p pd=40.48u as=3.781p ps=20.28u w=19.9u l=1u pre_layout=0
X6 d s vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0
X7 d vss npn13G2 Nx=1
C1 d vss 1.5f
.ends cell
