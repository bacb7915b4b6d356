.subckt area_bad a vss
XC a vss cap_cmim w=10u l=five
.ends area_bad
