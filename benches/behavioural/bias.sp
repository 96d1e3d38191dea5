* bias, behavioural
.subckt bias vdd vss en ib_ctle ib_det ib_dac

* enable with a 2 ns settling pole
Ben ena vss V = 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/0.05))
Rset ena on 2k $ 2 ns settling with Cset
Cset on vss 1p $ 2 ns settling with Rset

* mirror outputs, 50 uA each, falling off near vdd
Bctle vdd ib_ctle I = 50u*v(on,vss)*0.5*(1 + tanh((v(vdd,ib_ctle) - 0.2)/0.05))
Bdet vdd ib_det I = 50u*v(on,vss)*0.5*(1 + tanh((v(vdd,ib_det) - 0.2)/0.05))
Bdac vdd ib_dac I = 50u*v(on,vss)*0.5*(1 + tanh((v(vdd,ib_dac) - 0.2)/0.05))

* reference branch
Bref vdd vss I = 60u*v(on,vss)
.ends bias
