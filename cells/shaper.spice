.subckt shaper in shaped feedback replica baseline ibias vdd vss

* POLE-ZERO INPUT NETWORK
* Rpz*Cc matches the preamplifier decay (about 54 ns at tt). Cc*(Rs||Rpz) = Rfb*Cfb = 7.4 ns, which sets a 20 ns
* peak for the whole chain once the preamplifier's closed-loop rise (about 7 ns with 47 pF) is added.
XCC in pz cap_cmim w=25.74u l=25.74u                 ; 1.0 pF
XRPZ in pz vss rppd w=0.5u l=104u                    ; 54 kOhm
XRS pz sum vss rppd w=0.5u l=16.72u                  ; 8.7 kOhm

* FEEDBACK
* k = Rfb/(Rs + Rpz) = 0.95, set from the simulated chain for 3.0 mV/fC at the output.
XRFB feedback sum vss rppd w=0.5u l=114.7u           ; 60 kOhm
XCFB feedback sum cap_cmim w=9.154u l=9.154u         ; 126 fF

* SUMMING NODE PULL-DOWN
* Pulls the OTA common mode down to about 0.4 V so that the PMOS pair's tail stays saturated at 1.08 V.
XRPD sum vss vss rppd w=0.5u l=235u                  ; 120 kOhm

* DC COPY AT PLUS
* Ten times the summing node's DC network, so shaped sits at baseline + k*(replica - in). The baseline leg is
* about 20 kOhm short for the source resistance of the baseline output.
XRINC replica plus vss rppd w=0.5u l=119.5u b=9      ; 620 kOhm
XRFBC plus baseline vss rppd w=0.5u l=107.8u b=9     ; 560 kOhm
XRPDC plus vss vss rppd w=0.5u l=117.1u b=19         ; 1.2 MOhm
XCPLUS plus vss cap_cmim w=32.6u l=32.6u             ; 1.6 pF, 0.4 us with the copy network

Xota plus sum shaped ibias vdd vss ota

* WIRE LOADS
Csum sum vss 10f                                     ; estimated wire load
.ends shaper
