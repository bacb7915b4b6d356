.subckt preamp in feedback out regulation cascode replica ibias vdd vss

* BIAS
XMPB ibias ibias vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=1             ; gm/ID 6, L 0.5, 8.3 uA/um
XMPN vbn ibias vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1               ; gm/ID 6, L 0.5, 8.3 uA/um
XMNB vbn vbn vss vss sg13_lv_nmos w=10.8u l=2u ng=2                  ; gm/ID 15, L 2.0, 0.93 uA/um
XMNL vbp vbn vss vss sg13_lv_nmos w=10.8u l=2u ng=2                  ; gm/ID 15, L 2.0, 0.93 uA/um
XMPLD vbp vbp vdd vdd sg13_lv_pmos w=15.84u l=0.5u ng=3              ; gm/ID 17, L 0.5, 0.68 uA/um
XMNC vcp vbn vss vss sg13_lv_nmos w=5.4u l=2u ng=1                   ; gm/ID 15, L 2.0, 0.93 uA/um
XMPCD vcp vcp vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1                ; gm/ID 6, L 0.5, 8.3 uA/um
XCCP vcp vdd cap_cmim w=36.5u l=36.5u

* CASCODE BIAS OF THE REGULATION AMPLIFIER
* XMNM matches XMAC and sits on I*R, so XMA keeps about 0.35 V across it at every corner.
XMPM vmc loadbias vdd vdd sg13_lv_pmos w=10.56u l=0.5u ng=2          ; gm/ID 17, L 0.5, 0.68 uA/um
XMNM vmc vmc vmd vss sg13_lv_nmos w=4.05u l=0.26u ng=1               ; gm/ID 20, L 0.26, 1.8 uA/um
XRM vmd vss vss rppd w=1u l=156u
XCM vmc vss cap_cmim w=36.5u l=36.5u

* BIAS FILTERS
* The mirrors into the signal path have ratios up to 83, so their gates see the reference devices through RC low-pass filters.
XRFS ibias splitbias vss rppd w=0.5u l=778u
XCFS splitbias vdd cap_cmim w=81.6u l=81.6u
XRFL vbp loadbias vss rppd w=0.5u l=1556u
XCFL loadbias vdd cap_cmim w=57.7u l=57.7u
XRFN vbn liftbias vss rppd w=0.5u l=1556u
XCFN liftbias vss cap_cmim w=44.7u l=44.7u

* INPUT BRANCH
XM1 x in vss vss sg13_lv_nmos w=1600u l=0.5u ng=320                  ; gm/ID 20, L 0.5, 1.25 uA/um
XMPS x splitbias vdd vdd sg13_lv_pmos w=199.2u l=0.5u ng=83          ; gm/ID 6, L 0.5, 8.3 uA/um
XM2 out cascode x vss sg13_lv_nmos w=126u l=0.18u ng=42              ; gm/ID 19, L 0.18, 2.6 uA/um
XMPC out vcp load vdd sg13_lv_pmos w=630u l=0.26u ng=90              ; gm/ID 21, L 0.26, 0.51 uA/um
XMPL load loadbias vdd vdd sg13_lv_pmos w=475.2u l=0.5u ng=90        ; gm/ID 17, L 0.5, 0.68 uA/um
XCO out vss cap_cmim w=35u l=35u

* FEEDBACK
XCF1 out feedback cap_cmim w=12.9u l=12.9u
XCF2 out feedback cap_cmim w=12.9u l=12.9u
XRF1 out tap vss rppd w=1u l=120u
XRF2 tap feedback vss rppd w=1u l=319u

* The lift sink hangs at the Rf tap, not at the input, so only about a quarter of its noise current reaches the input.
XMNF tap liftbias vss vss sg13_lv_nmos w=7u l=2u ng=1                ; gm/ID 14, L 2.0, 1.1 uA/um

* REGULATION AMPLIFIER
XMLS shift x vss shift sg13_lv_pmos w=210u l=1u ng=30                ; gm/ID 22, L 1.0, 0.14 uA/um
XMPLS shift splitbias vdd vdd sg13_lv_pmos w=3.6u l=0.5u ng=1        ; gm/ID 6, L 0.5, 8.3 uA/um
XMA stack shift vss vss sg13_lv_nmos w=1.79u l=0.26u ng=1            ; gm/ID 8, L 0.26, 28 uA/um
XMAC regulation vmc stack vss sg13_lv_nmos w=24u l=0.26u ng=3        ; gm/ID 19, L 0.26, 2.1 uA/um
XMPA regulation splitbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2      ; gm/ID 6, L 0.5, 8.3 uA/um

* REPLICA
XM1R xr gr vss vss sg13_lv_nmos w=15u l=0.5u ng=3                    ; gm/ID 20, L 0.5, 1.25 uA/um
XM2R replica cascode xr vss sg13_lv_nmos w=8.4u l=0.18u ng=3         ; gm/ID 19, L 0.18, 2.6 uA/um
XMPR replica loadbias vdd vdd sg13_lv_pmos w=15.84u l=0.5u ng=3      ; gm/ID 17, L 0.5, 0.68 uA/um
XMPRS replica ibias vdd vdd sg13_lv_pmos w=1.7u l=0.5u ng=1          ; gm/ID 6, L 0.5, 8.3 uA/um
XRF1R replica gr vss rppd w=1u l=120u
XMNFR gr liftbias vss vss sg13_lv_nmos w=7u l=2u ng=1                ; gm/ID 14, L 2.0, 1.1 uA/um
XCFR replica gr cap_cmim w=1.83u l=1.83u
XCOR replica vss cap_cmim w=4.45u l=4.45u

* WIRE LOADS
CWX x vss 20f             ; estimated wire load
CWO out vss 20f           ; estimated wire load
CWR regulation vss 20f    ; estimated wire load
CWI in vss 20f            ; estimated wire load
.ends preamp
