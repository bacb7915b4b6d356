* Silicon pad sensor model for the galpeak benches

* PAD CAPACITANCE, LEAKAGE AND ITS SHOT NOISE
* Rshot is shorted by Vsense, so it carries no DC, and Fshot copies its noise current onto the pad. Its value gives
* 4kT/R = 2qI at 27 C, and tc1 = 1/T0 keeps 4kT/R equal to 2qI at every temperature.
.subckt sensor pad vss cdet=47p leakage=1n
Cdet pad vss {cdet}
Ileak pad vss dc {leakage}
Vsense shot vss dc 0
Rshot shot vss {4*1.380649e-23*300.15/(2*1.602176634e-19*leakage)} tc1={1/300.15}
Fshot pad vss Vsense 1
.ends sensor

* SIGNAL CHARGE
* Electrons leave the pad in a 2 ns trapezoid with 0.5 ns edges, whose area is the charge.
.subckt charge pad vss q=10f start=100n
Isignal pad vss pulse(0 {q/1.5n} {start} 0.5n 0.5n 1n 1)
.ends charge
