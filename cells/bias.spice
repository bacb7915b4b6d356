.subckt bias ipreamp iota ifollower baseline vdd vddo vss

* REFERENCE CORE
* The gain of the channel follows the input transistor's current (about 0.27 % for 1 %), which comes from this
* reference through the vn and vp mirrors. The core and every device on vn and vp are drawn at twice the W and L
* of their table points, four times the area, which halves their threshold mismatch: the gain's mismatch sigma
* fell from 1.24 % to 0.69 % (100 samples at slow_cold) with the preamplifier bias's split mirror enlarged too.
XMp1 vn vp vdd vdd sg13_lv_pmos w=22u l=2u ng=8        ; gm/ID 12, L 2.0, 0.46 uA/um
XMp2 vp vp vdd vdd sg13_lv_pmos w=22u l=2u ng=8        ; gm/ID 12, L 2.0, 0.46 uA/um
XMn1 vn vn vss vss sg13_lv_nmos w=56u l=4u ng=16       ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMn2a vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMn2b vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMn2c vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMn2d vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMn2e vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMn2f vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMn2g vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMn2h vp vn src vss sg13_lv_nmos w=56u l=4u ng=16      ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XRref src vss vss rppd w=1u l=32u                   ; 10 uA a side at tt
* Dummy strips at the ends of XRref's two segments, shorted to vss
XRDref1 vss vss vss rppd w=1u l=16u
XRDref2 vss vss vss rppd w=1u l=16u

* START-UP
* The pull-up is a long weak PMOS, so st sits a few mV above vss once the core runs
* and the injection device is held off by about -Vgs(XMn1).
XMsu1 st vss vdd vdd sg13_lv_pmos w=0.3u l=20u       ; weak pull-up, under 1 uA, no table point
XMsu2 st vn vss vss sg13_lv_nmos w=56u l=4u ng=16     ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMsu3 vp st vn vss sg13_lv_nmos w=1u l=0.5u           ; switch, no table point

* CASCODE BIAS
XMpc vcas vp vdd vdd sg13_lv_pmos w=22u l=2u ng=8      ; gm/ID 12, L 2.0, 0.46 uA/um
XMnc vcas vcas ncas vss sg13_lv_nmos w=28u l=2u ng=8   ; gm/ID 20, L 2.0, 0.36 uA/um
XRcas ncas vss vss rppd w=1u l=77u

* OUTPUT SINKS
XMpre vpre vn vss vss sg13_lv_nmos w=112u l=4u ng=32         ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMprec ipreamp vcas vpre vss sg13_lv_nmos w=56u l=2u ng=16   ; gm/ID 20, L 2.0, 0.36 uA/um
XMota vota vn vss vss sg13_lv_nmos w=56u l=4u ng=16          ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMotac iota vcas vota vss sg13_lv_nmos w=28u l=2u ng=8       ; gm/ID 20, L 2.0, 0.36 uA/um
XMfol vfol vn vss vss sg13_lv_nmos w=56u l=4u ng=16          ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMfolc ifollower vcas vfol vss sg13_lv_nmos w=28u l=2u ng=8  ; gm/ID 20, L 2.0, 0.36 uA/um

* BASELINE DROP
* D is the drop on XRdrop. The replica current through it rises with temperature and the
* Vgs/R current of XMctat falls, and their ratio is set so that D stays flat.
* XRdrop hangs from vddo, the follower's own supply, so the output baseline keeps its distance from the rail that
* the follower's current source sits on when vdd and vddo differ.
XRdrop vddo x vss rppd w=1u l=19u
XMps v2 vp vdd vdd sg13_lv_pmos w=22u l=2u ng=8        ; gm/ID 12, L 2.0, 0.46 uA/um
XMst2 v2 v2 v1 vss sg13_lv_nmos w=28u l=1u ng=8        ; gm/ID 23.5, L 1.0, 0.36 uA/um
XMst1 v1 v1 vss vss sg13_lv_nmos w=28u l=1u ng=8       ; gm/ID 23.5, L 1.0, 0.36 uA/um
XMctat x v2 s7 vss sg13_lv_nmos w=21u l=1u ng=4        ; gm/ID 18, L 1.0, 1.0 uA/um
XRctat s7 vss vss rppd w=1u l=37.8u

* FOLLOWER REPLICA
XMrep rep rep x x sg13_lv_pmos w=15u l=0.26u ng=3      ; gm/ID 20, L 0.26, 0.66 uA/um
XMrn vrep vn vss vss sg13_lv_nmos w=56u l=4u ng=16     ; gm/ID 20, L 4.0, 0.18 uA/um (the L 2.0 point at twice W and L)
XMrnc rep vcas vrep vss sg13_lv_nmos w=28u l=2u ng=8   ; gm/ID 20, L 2.0, 0.36 uA/um
* The baseline feeds only the 560 kOhm leg of the shaper's copy network, which is bypassed at plus (0.4 us), so a
* small capacitor is enough: 40 pF here changed neither ENC (0.2 e-) nor start-up, and only moved the supply
* coupling of the output between 0.3 and 3 MHz, below the shaper's band.
XRfilt rep baseline vss rppd w=1u l=4u
XCfilt baseline vss cap_cmim w=20u l=20u            ; 0.6 pF

.ends bias
