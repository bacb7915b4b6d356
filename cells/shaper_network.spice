.subckt shaper_network in sum feedback plus replica baseline vss

* POLE-ZERO INPUT NETWORK
* Rpz*Cc is matched to the preamplifier decay as simulated in the channel (fitted 80 to 250 ns after the signal on
* preout). That decay is Cf times the effective Rf of the T network with the lift sink (132 kOhm at tt), shortened
* by about 5 % by the loop, because the open loop's dominant pole (85 ns) is slower than the decay itself. Rpz and
* Cc move with the passives corner as Rf and Cf do, so the match is a ratio: the decay is 1.14 (slow_cold) to 1.23
* (slow_hot) times the first cut's Rpz*Cc of the same corner, and 1.03 to 1.29 at the crossings. Rpz*Cc is 1.18
* times the first cut's, 62 ns at tt, against a decay of 63 ns there. Cc*(Rs||Rpz) = Rfb*Cfb = 7.5 ns sets a 20 ns
* peak for the whole chain once the preamplifier's closed-loop rise (about 7 ns with 47 pF) is added.
XCC in pz cap_cmim w=25.74u l=25.74u                 ; 1.0 pF
XRPZ in pz vss rppd w=0.5u l=122.7u                  ; 62 kOhm

* Rs, Rfb and the DC copy at plus are units of one 0.5 um by 66.33 um rppd strip (33.8 kOhm), interleaved in one
* array around Rs and Rfb. Rs is four units in parallel, four times the area of the 1 um strip it replaces.
XRS1 pz sum vss rppd w=0.5u l=66.33u                 ; Rs, four units in parallel, 8.46 kOhm
XRS2 pz sum vss rppd w=0.5u l=66.33u
XRS3 pz sum vss rppd w=0.5u l=66.33u
XRS4 pz sum vss rppd w=0.5u l=66.33u

* FEEDBACK
* Rfb/Rs = 6.9 sets the gain, centred between the slow corners and the crossing at ff, 1.32 V and -30 C with bcs
* passives, with the core extracted, because the drawn core's wiring took about 1 % off the gain. k = 0.83.
* Rfb is u + u || (2u + u || 2u), which gives Rfb/Rs = 6.909.
XRFB1 feedback fb1 vss rppd w=0.5u l=66.33u          ; Rfb, seven units, 58.4 kOhm
XRFB2 fb1 sum vss rppd w=0.5u l=66.33u
XRFB3 fb1 fb2 vss rppd w=0.5u l=66.33u
XRFB4 fb2 fb3 vss rppd w=0.5u l=66.33u
XRFB5 fb3 sum vss rppd w=0.5u l=66.33u
XRFB6 fb3 fb4 vss rppd w=0.5u l=66.33u
XRFB7 fb4 sum vss rppd w=0.5u l=66.33u
XCFB feedback sum cap_cmim w=9.20u l=9.20u           ; 129 fF

* SUMMING NODE PULL-DOWN
* Pulls the OTA common mode down to about 0.4 V so that the PMOS pair's tail stays saturated at 1.08 V.
XRPD sum vss vss rppd w=0.5u l=235u                  ; 120 kOhm

* DC COPY AT PLUS
* Ten times the summing node's DC network, so shaped sits at baseline + k*(replica - in) with k = Rfb/(Rs + Rpz).
* The baseline leg is about 25 kOhm short for the source resistance of the baseline output. The three legs sit
* 1 % below their first cut in whole units, which centres the copy on the summing node's network.
XRINC1 replica inc1 vss rppd w=0.5u l=66.33u         ; 10 (Rs + Rpz), 20.5 units, 693 kOhm
XRINC2 inc1 inc2 vss rppd w=0.5u l=66.33u
XRINC3 inc2 inc3 vss rppd w=0.5u l=66.33u
XRINC4 inc3 inc4 vss rppd w=0.5u l=66.33u
XRINC5 inc4 inc5 vss rppd w=0.5u l=66.33u
XRINC6 inc5 inc6 vss rppd w=0.5u l=66.33u
XRINC7 inc6 inc7 vss rppd w=0.5u l=66.33u
XRINC8 inc7 inc8 vss rppd w=0.5u l=66.33u
XRINC9 inc8 inc9 vss rppd w=0.5u l=66.33u
XRINC10 inc9 inc10 vss rppd w=0.5u l=66.33u
XRINC11 inc10 inc11 vss rppd w=0.5u l=66.33u
XRINC12 inc11 inc12 vss rppd w=0.5u l=66.33u
XRINC13 inc12 inc13 vss rppd w=0.5u l=66.33u
XRINC14 inc13 inc14 vss rppd w=0.5u l=66.33u
XRINC15 inc14 inc15 vss rppd w=0.5u l=66.33u
XRINC16 inc15 inc16 vss rppd w=0.5u l=66.33u
XRINC17 inc16 inc17 vss rppd w=0.5u l=66.33u
XRINC18 inc17 inc18 vss rppd w=0.5u l=66.33u
XRINC19 inc18 inc19 vss rppd w=0.5u l=66.33u
XRINC20 inc19 inc20 vss rppd w=0.5u l=66.33u
XRINC21 inc20 plus vss rppd w=0.5u l=66.33u
XRINC22 inc20 plus vss rppd w=0.5u l=66.33u
XRFBC1 plus fbc1 vss rppd w=0.5u l=66.33u            ; 10 Rfb, less the source resistance, 16 units, 541 kOhm
XRFBC2 fbc1 fbc2 vss rppd w=0.5u l=66.33u
XRFBC3 fbc2 fbc3 vss rppd w=0.5u l=66.33u
XRFBC4 fbc3 fbc4 vss rppd w=0.5u l=66.33u
XRFBC5 fbc4 fbc5 vss rppd w=0.5u l=66.33u
XRFBC6 fbc5 fbc6 vss rppd w=0.5u l=66.33u
XRFBC7 fbc6 fbc7 vss rppd w=0.5u l=66.33u
XRFBC8 fbc7 fbc8 vss rppd w=0.5u l=66.33u
XRFBC9 fbc8 fbc9 vss rppd w=0.5u l=66.33u
XRFBC10 fbc9 fbc10 vss rppd w=0.5u l=66.33u
XRFBC11 fbc10 fbc11 vss rppd w=0.5u l=66.33u
XRFBC12 fbc11 fbc12 vss rppd w=0.5u l=66.33u
XRFBC13 fbc12 fbc13 vss rppd w=0.5u l=66.33u
XRFBC14 fbc13 fbc14 vss rppd w=0.5u l=66.33u
XRFBC15 fbc14 fbc15 vss rppd w=0.5u l=66.33u
XRFBC16 fbc15 baseline vss rppd w=0.5u l=66.33u
XRPDC1 plus pdc1 vss rppd w=0.5u l=66.33u            ; 10 Rpd, 35 units, 1.18 MOhm
XRPDC2 pdc1 pdc2 vss rppd w=0.5u l=66.33u
XRPDC3 pdc2 pdc3 vss rppd w=0.5u l=66.33u
XRPDC4 pdc3 pdc4 vss rppd w=0.5u l=66.33u
XRPDC5 pdc4 pdc5 vss rppd w=0.5u l=66.33u
XRPDC6 pdc5 pdc6 vss rppd w=0.5u l=66.33u
XRPDC7 pdc6 pdc7 vss rppd w=0.5u l=66.33u
XRPDC8 pdc7 pdc8 vss rppd w=0.5u l=66.33u
XRPDC9 pdc8 pdc9 vss rppd w=0.5u l=66.33u
XRPDC10 pdc9 pdc10 vss rppd w=0.5u l=66.33u
XRPDC11 pdc10 pdc11 vss rppd w=0.5u l=66.33u
XRPDC12 pdc11 pdc12 vss rppd w=0.5u l=66.33u
XRPDC13 pdc12 pdc13 vss rppd w=0.5u l=66.33u
XRPDC14 pdc13 pdc14 vss rppd w=0.5u l=66.33u
XRPDC15 pdc14 pdc15 vss rppd w=0.5u l=66.33u
XRPDC16 pdc15 pdc16 vss rppd w=0.5u l=66.33u
XRPDC17 pdc16 pdc17 vss rppd w=0.5u l=66.33u
XRPDC18 pdc17 pdc18 vss rppd w=0.5u l=66.33u
XRPDC19 pdc18 pdc19 vss rppd w=0.5u l=66.33u
XRPDC20 pdc19 pdc20 vss rppd w=0.5u l=66.33u
XRPDC21 pdc20 pdc21 vss rppd w=0.5u l=66.33u
XRPDC22 pdc21 pdc22 vss rppd w=0.5u l=66.33u
XRPDC23 pdc22 pdc23 vss rppd w=0.5u l=66.33u
XRPDC24 pdc23 pdc24 vss rppd w=0.5u l=66.33u
XRPDC25 pdc24 pdc25 vss rppd w=0.5u l=66.33u
XRPDC26 pdc25 pdc26 vss rppd w=0.5u l=66.33u
XRPDC27 pdc26 pdc27 vss rppd w=0.5u l=66.33u
XRPDC28 pdc27 pdc28 vss rppd w=0.5u l=66.33u
XRPDC29 pdc28 pdc29 vss rppd w=0.5u l=66.33u
XRPDC30 pdc29 pdc30 vss rppd w=0.5u l=66.33u
XRPDC31 pdc30 pdc31 vss rppd w=0.5u l=66.33u
XRPDC32 pdc31 pdc32 vss rppd w=0.5u l=66.33u
XRPDC33 pdc32 pdc33 vss rppd w=0.5u l=66.33u
XRPDC34 pdc33 pdc34 vss rppd w=0.5u l=66.33u
XRPDC35 pdc34 vss vss rppd w=0.5u l=66.33u
XCPLUS plus vss cap_cmim w=32.6u l=32.6u             ; 1.6 pF, 0.4 us with the copy network
.ends shaper_network
