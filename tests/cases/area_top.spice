.subckt area_top a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XR1 a b vss rppd w=0.5u
+ l=20u
XLEAF1 a vdd vss area_leaf
XLEAF2 b vdd vss area_leaf
Cw a vss 20f ; wire load, not a device
.ends area_top
