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
XRS pz sum vss rppd w=1u l=32.64u                    ; 8.5 kOhm

* FEEDBACK
* Rfb/Rs = 6.9 sets the gain, centred between the slow corners and the crossing at ff, 1.32 V and -30 C with bcs
* passives, with the core extracted, because the drawn core's wiring took about 1 % off the gain. k = 0.83.
* Rs and Rfb are 1 um strips, twice the area of 0.5 um strips of the same value, which halves their share of the
* gain's mismatch.
XRFB feedback sum vss rppd w=1u l=227.0u             ; 58.6 kOhm
XCFB feedback sum cap_cmim w=9.20u l=9.20u           ; 129 fF

* SUMMING NODE PULL-DOWN
* Pulls the OTA common mode down to about 0.4 V so that the PMOS pair's tail stays saturated at 1.08 V.
XRPD sum vss vss rppd w=0.5u l=235u                  ; 120 kOhm

* DC COPY AT PLUS
* Ten times the summing node's DC network, so shaped sits at baseline + k*(replica - in) with k = Rfb/(Rs + Rpz).
* The baseline leg is about 20 kOhm short for the source resistance of the baseline output.
XRINC replica plus vss rppd w=0.5u l=137.6u b=9      ; 10 (Rs + Rpz)
XRFBC plus baseline vss rppd w=0.5u l=106.7u b=9     ; 10 Rfb, less the source resistance
XRPDC plus vss vss rppd w=0.5u l=117.1u b=19         ; 1.2 MOhm
XCPLUS plus vss cap_cmim w=32.6u l=32.6u             ; 1.6 pF, 0.4 us with the copy network

* WIRE LOADS
Csum sum vss 10f                                     ; estimated wire load
.ends shaper_network
