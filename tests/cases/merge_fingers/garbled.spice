* a finger whose width is unreadable
.subckt cell d g s vss
X1 d g s vss sg13_hv_nmos ad=3.781p pd=20.28u as=3.781p ps=20.28u w=19.9q l=1u
.ends cell
