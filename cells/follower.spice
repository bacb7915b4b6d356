.subckt follower in out ibias vddo vsso

* CURRENT SOURCE
XMdiode ibias ibias vddo vddo sg13_lv_pmos w=39u l=0.5u ng=6   ; gm/ID 22, L 0.5, 0.27 uA/um
XMsource out ibias vddo vddo sg13_lv_pmos w=819u l=0.5u ng=126 ; gm/ID 22, L 0.5, 0.27 uA/um

* FOLLOWER
XMfollow vsso in out out sg13_lv_pmos w=450u l=0.26u ng=90    ; gm/ID 22, L 0.26, 0.44 uA/um, two thirds of the replica's density

.ends follower
