.subckt ota plus minus out ibias vdd vss

* BIAS
XMPB ibias ibias vdd vdd sg13_lv_pmos w=10.5u l=0.5u ng=3    ; gm/ID 15, L 0.5, 0.95 uA/um
XMPC vbc ibias vdd vdd sg13_lv_pmos w=10.5u l=0.5u ng=3      ; gm/ID 15, L 0.5, 0.95 uA/um
* The fold nodes sit at ibias times XRCB (about 0.21 V), which tracks the constant-gm current.
XMNCB vbc vbc rcb vss sg13_lv_nmos w=6u l=0.26u ng=2         ; gm/ID 21, L 0.26, 1.67 uA/um
XRCB rcb vss vss rppd w=0.5u l=39.4u
XMPN vbn ibias vdd vdd sg13_lv_pmos w=10.5u l=0.5u ng=3      ; gm/ID 15, L 0.5, 0.95 uA/um
XMNB vbn vbn vss vss sg13_lv_nmos w=5.6u l=1u ng=1           ; gm/ID 15, L 1.0, 1.76 uA/um
XMNP vbpc vbn vss vss sg13_lv_nmos w=5.6u l=1u ng=1          ; gm/ID 15, L 1.0, 1.76 uA/um
* A strong-inversion diode sets vbpc to make the load Vsd follow the load Vdsat over corners.
XMPCB vbpc vbpc vdd vdd sg13_lv_pmos w=1.6u l=1u ng=1        ; gm/ID 5, L 1.0, 6.2 uA/um

* INPUT PAIR
* The pair sits in its own n-well tied to the tail, so the tail keeps its headroom at slow_cold.
XMPT tail ibias vdd vdd sg13_lv_pmos w=168u l=0.5u ng=48     ; gm/ID 15, L 0.5, 0.95 uA/um
XMP1 fold1 plus tail tail sg13_lv_pmos w=90u l=0.18u ng=20   ; gm/ID 20, L 0.18, 0.88 uA/um
XMP2 fold2 minus tail tail sg13_lv_pmos w=90u l=0.18u ng=20  ; gm/ID 20, L 0.18, 0.88 uA/um

* FOLD SINKS AND CASCODES
XMN1 fold1 vbn vss vss sg13_lv_nmos w=67.2u l=1u ng=12       ; gm/ID 15, L 1.0, 1.76 uA/um
XMN2 fold2 vbn vss vss sg13_lv_nmos w=67.2u l=1u ng=12       ; gm/ID 15, L 1.0, 1.76 uA/um
XMNC1 mirror vbc fold1 vss sg13_lv_nmos w=24u l=0.26u ng=8   ; gm/ID 21, L 0.26, 1.67 uA/um
XMNC2 out vbc fold2 vss sg13_lv_nmos w=24u l=0.26u ng=8      ; gm/ID 21, L 0.26, 1.67 uA/um

* PMOS CASCODE MIRROR
XMPL1 load1 mirror vdd vdd sg13_lv_pmos w=9u l=0.5u ng=4     ; gm/ID 8, L 0.5, 4.5 uA/um
XMPL2 load2 mirror vdd vdd sg13_lv_pmos w=9u l=0.5u ng=4     ; gm/ID 8, L 0.5, 4.5 uA/um
XMPC1 mirror vbpc load1 vdd sg13_lv_pmos w=60u l=0.26u ng=12 ; gm/ID 20, L 0.26, 0.66 uA/um
XMPC2 out vbpc load2 vdd sg13_lv_pmos w=60u l=0.26u ng=12    ; gm/ID 20, L 0.26, 0.66 uA/um

* COMPENSATION
XCCOMP out vss cap_cmim w=8.2u l=8.2u
.ends ota
