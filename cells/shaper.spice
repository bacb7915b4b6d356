.subckt shaper in shaped feedback replica baseline ibias vdd vss
Xnetwork in sum feedback plus replica baseline vss shaper_network
Xota plus sum shaped ibias vdd vss ota
.ends shaper
