.subckt bias ipreamp iota ifollower baseline vdd vss

* REFERENCE CORE
XMp1 vn vp vdd vdd sg13_lv_pmos w=22u l=2u ng=8        ; gm/ID 12, L 1.0, 0.90 uA/um
XMp2 vp vp vdd vdd sg13_lv_pmos w=22u l=2u ng=8        ; gm/ID 12, L 1.0, 0.90 uA/um
XMn1 vn vn vss vss sg13_lv_nmos w=56u l=4u ng=16       ; gm/ID 20, L 2.0, 0.36 uA/um
XMn2a vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 2.0, 0.36 uA/um
XMn2b vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 2.0, 0.36 uA/um
XMn2c vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 2.0, 0.36 uA/um
XMn2d vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 2.0, 0.36 uA/um
XMn2e vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 2.0, 0.36 uA/um
XMn2f vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 2.0, 0.36 uA/um
XMn2g vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 2.0, 0.36 uA/um
XMn2h vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 2.0, 0.36 uA/um
XRref src vss vss rppd w=1u l=32u

* START-UP
* The pull-up is a long weak PMOS, so st sits a few mV above vss once the core runs
* and the injection device is held off by about -Vgs(XMn1).
XMsu1 st vss vdd vdd sg13_lv_pmos w=0.3u l=20u       ; weak pull-up, under 1 uA, no table point
XMsu2 st vn vss vss sg13_lv_nmos w=56u l=4u ng=16     ; gm/ID 20, L 2.0, 0.36 uA/um
XMsu3 vp st vn vss sg13_lv_nmos w=1u l=0.5u           ; switch, no table point

* CASCODE BIAS
XMpc vcas vp vdd vdd sg13_lv_pmos w=22u l=2u ng=8      ; gm/ID 12, L 1.0, 0.90 uA/um
XMnc vcas vcas ncas vss sg13_lv_nmos w=28u l=2u ng=8   ; gm/ID 20, L 2.0, 0.36 uA/um
XRcas ncas vss vss rppd w=1u l=77u

* OUTPUT SINKS
XMpre vpre vn vss vss sg13_lv_nmos w=112u l=4u ng=32         ; gm/ID 20, L 2.0, 0.36 uA/um
XMprec ipreamp vcas vpre vss sg13_lv_nmos w=56u l=2u ng=16   ; gm/ID 20, L 2.0, 0.36 uA/um
XMota vota vn vss vss sg13_lv_nmos w=56u l=4u ng=16          ; gm/ID 20, L 2.0, 0.36 uA/um
XMotac iota vcas vota vss sg13_lv_nmos w=28u l=2u ng=8       ; gm/ID 20, L 2.0, 0.36 uA/um
XMfol vfol vn vss vss sg13_lv_nmos w=56u l=4u ng=16          ; gm/ID 20, L 2.0, 0.36 uA/um
XMfolc ifollower vcas vfol vss sg13_lv_nmos w=28u l=2u ng=8  ; gm/ID 20, L 2.0, 0.36 uA/um

* BASELINE DROP
* D is the drop on XRdrop. The replica current through it rises with temperature and the
* Vgs/R current of XMctat falls, and their ratio is set so that D stays flat.
XRdrop vdd x vss rppd w=1u l=19u
XMps v2 vp vdd vdd sg13_lv_pmos w=22u l=2u ng=8        ; gm/ID 12, L 1.0, 0.90 uA/um
XMst2 v2 v2 v1 vss sg13_lv_nmos w=28u l=1u ng=8        ; gm/ID 23.5, L 1.0, 0.36 uA/um
XMst1 v1 v1 vss vss sg13_lv_nmos w=28u l=1u ng=8       ; gm/ID 23.5, L 1.0, 0.36 uA/um
XMctat x v2 s7 vss sg13_lv_nmos w=21u l=1u ng=4        ; gm/ID 18, L 1.0, 1.0 uA/um
XRctat s7 vss vss rppd w=1u l=37.8u

* FOLLOWER REPLICA
XMrep rep rep x x sg13_lv_pmos w=15u l=0.26u ng=3      ; gm/ID 20, L 0.26, 0.66 uA/um
XMrn vrep vn vss vss sg13_lv_nmos w=56u l=4u ng=16     ; gm/ID 20, L 2.0, 0.36 uA/um
XMrnc rep vcas vrep vss sg13_lv_nmos w=28u l=2u ng=8   ; gm/ID 20, L 2.0, 0.36 uA/um
XRfilt rep baseline vss rppd w=1u l=4u
XCfilt baseline vss cap_cmim w=20u l=20u

* WIRE LOADS
Cwvn vn vss 20f      ; estimated wire load
Cwvp vp vss 20f      ; estimated wire load
Cwvcas vcas vss 20f  ; estimated wire load
Cwx x vss 20f        ; estimated wire load

.ends bias
