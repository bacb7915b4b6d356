.subckt preamp in feedback out regulation cascode replica replicagate replicafeedback ibias splitgate splitbias loadbias liftbias vcp vmc vdd vss vssin

* INPUT BRANCH
XM1 x in vssin vss sg13_lv_nmos w=2000u l=0.5u ng=400                  ; gm/ID 20, L 0.5, 1.1 uA/um
XMPS x splitgate degeneration vdd sg13_lv_pmos w=216u l=0.5u ng=90    ; gm/ID 6, L 0.5, 8.3 uA/um
XRS vdd degeneration vss rppd w=45u l=14u
XM2 out cascode x vss sg13_lv_nmos w=168u l=0.18u ng=56              ; gm/ID 19, L 0.18, 2.6 uA/um

* The load runs M2 at 0.25 mA at slow_cold and more elsewhere, so that gm2 holds x against M1's gds in the cascode
* loop with no detector. XMPC keeps its width, because its drain loads the output.
XMPC out vcp load vdd sg13_lv_pmos w=630u l=0.26u ng=90              ; gm/ID 19, L 0.26, 0.75 uA/um
XMPL load loadbias vdd vdd sg13_lv_pmos w=633.6u l=0.5u ng=120       ; gm/ID 16, L 0.5, 0.74 uA/um

XCO out vssin cap_cmim w=35u l=35u
XCR regulation vssin cap_cmim w=32.5u l=32.5u                         ; cascode loop crossover under the drawn x pole, 60 deg or more

* FEEDBACK
XCF1 out feedback cap_cmim w=12.9u l=12.9u
XCF2 out feedback cap_cmim w=12.9u l=12.9u
XRF1 out tap vss rppd w=1u l=28u
XRF2 tap feedback vss rppd w=1u l=411u

* Dummy strips at the ends of the Rf array, shorted to vss
XRFD1 vss vss vss rppd w=1u l=14u
XRFD2 vss vss vss rppd w=1u l=14u
XRFD3 vss vss vss rppd w=1u l=41.1u

* The lift sink hangs at the Rf tap, not at the input, so only about a sixteenth of its noise current reaches the input.
* The tap sits low and the sink is wide because the lift drop follows the bias current, and a large drop
* moved the output against the load cascode under mismatch. The replica's sink and resistor equal these.
* Note that the sink's output conductance (about 18 uS at Vds 0.3 V) and its Cgd onto the filtered liftbias turn Rf
* into a T network, so the feedback acts as 132 kOhm in the signal band at tt against the 114 kOhm strip.
XMNF tap liftbias vss vss sg13_lv_nmos w=97.2u l=2u ng=18            ; gm/ID 22, L 2.0, 0.25 uA/um, area for matching

* REGULATION AMPLIFIER
XMLS vss x shift shift sg13_lv_pmos w=832.5u l=0.5u ng=75            ; gm/ID 22, L 0.5, 0.27 uA/um
XMPLS shift splitbias vdd vdd sg13_lv_pmos w=27u l=0.5u ng=5         ; gm/ID 6, L 0.5, 8.3 uA/um
XMA stack shift vss vss sg13_lv_nmos w=18.75u l=0.13u ng=5           ; gm/ID 11, L 0.13, 16 uA/um
XMAC regulation vmc stack vss sg13_lv_nmos w=150u l=0.26u ng=15      ; gm/ID 19, L 0.26, 2.1 uA/um
XMPA regulation splitbias vdd vdd sg13_lv_pmos w=37.5u l=0.5u ng=10  ; gm/ID 6, L 0.5, 8.3 uA/um

* REPLICA
XM1R xr replicagate vssin vss sg13_lv_nmos w=40u l=0.5u ng=8         ; gm/ID 20, L 0.5, 1.2 uA/um, M1's finger
XM2R replica cascode xr vss sg13_lv_nmos w=24u l=0.18u ng=8          ; gm/ID 20, L 0.18, M2's finger at M1R's 2.0 uA/um
XMPR replica loadbias vdd vdd sg13_lv_pmos w=52.8u l=0.5u ng=10       ; gm/ID 16, L 0.5, 0.82 uA/um, M1R at M1's density
XMPRS replica ibias vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1          ; gm/ID 6, L 0.5, 8.3 uA/um
XRF1R replica replicafeedback vss rppd w=1u l=28u
XMNFR replicafeedback liftbias vss vss sg13_lv_nmos w=97.2u l=2u ng=18  ; gm/ID 22, L 2.0, 0.25 uA/um, equal to XMNF
* The replica is a feedback amplifier of its own. M1R's gate (70 fF at gm/ID 20, fT 2.3 GHz) and the sink's drain
* on XRF1R put a pole near its loop's 0.2 to 0.28 GHz crossover, so XCFR is not scaled from Cf but sized for a zero
* with XRF1R at 0.27 GHz.
XCFR replica replicafeedback cap_cmim w=7.3u l=7.3u                   ; 80 fF
XCOR replica vss cap_cmim w=6.29u l=6.29u

.ends preamp
