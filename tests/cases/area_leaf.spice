.subckt area_leaf a vdd vss
XMP a a vdd vdd sg13_lv_pmos w=3u l=1u   ; 3 um2
XC a vss cap_cmim w=10u l=5u
.ends area_leaf
