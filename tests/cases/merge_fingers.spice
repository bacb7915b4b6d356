* two cells as Magic writes them, one device a finger
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=0.5u pre_layout=0
X4 a b b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X5 a g b vss sg13_lv_nmos ad=1.5p pd=5u as=0 ps=0 w=5u l=0.5u pre_layout=0
X6 a g b vss sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X7 a a a vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=5u l=0.5u pre_layout=0
X8 a a a vss sg13_lv_nmos ad=2p pd=6u as=2p ps=6u w=5u l=0.5u pre_layout=0
X9 a b vss rppd l=10u w=1u
C0 a vss 1.5f
.ends pair
.subckt other x y vss
X0 x y vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
.ends other
