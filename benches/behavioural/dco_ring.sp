* dco_ring, behavioural
.subckt dco_ring vdd vss en iout start p7 p6 p5 p4 p3 p2 p1 p0

* current input, 400 uA gives 500 MHz
Rload iout vss 1k $ 0.4 V at 400 uA

* start gate
Bstart starta vss V = 0.5*(1 + tanh((v(start,vss) - 0.5*v(vdd,vss))/0.05))
Cstart start vss 5f $ start gate input
Cen en vss 2f $ enable input, the preset is not modelled

* phase accumulator, one volt a period
* While start is low the phase is held at -0.1 period, so p0 first rises 0.1 period after start.
Bphase vss phase I = v(starta,vss)*1p*1.25e12*v(iout,vss)/1k - (1 - v(starta,vss))*(v(phase,vss) + 0.1)/100
Cphase phase vss 1p $ one volt a period from Bphase
Rphase phase vss 1g $ DC path for the operating point

* eight phases, pk rising k/8 period after p0
B0 q0 vss V = v(vdd,vss)*0.5*(1 + tanh(sin(2*pi*(v(phase,vss) - 0/8))/0.05))
B1 q1 vss V = v(vdd,vss)*0.5*(1 + tanh(sin(2*pi*(v(phase,vss) - 1/8))/0.05))
B2 q2 vss V = v(vdd,vss)*0.5*(1 + tanh(sin(2*pi*(v(phase,vss) - 2/8))/0.05))
B3 q3 vss V = v(vdd,vss)*0.5*(1 + tanh(sin(2*pi*(v(phase,vss) - 3/8))/0.05))
B4 q4 vss V = v(vdd,vss)*0.5*(1 + tanh(sin(2*pi*(v(phase,vss) - 4/8))/0.05))
B5 q5 vss V = v(vdd,vss)*0.5*(1 + tanh(sin(2*pi*(v(phase,vss) - 5/8))/0.05))
B6 q6 vss V = v(vdd,vss)*0.5*(1 + tanh(sin(2*pi*(v(phase,vss) - 6/8))/0.05))
B7 q7 vss V = v(vdd,vss)*0.5*(1 + tanh(sin(2*pi*(v(phase,vss) - 7/8))/0.05))
R0 q0 p0 100 $ stage output resistance
R1 q1 p1 100 $ stage output resistance
R2 q2 p2 100 $ stage output resistance
R3 q3 p3 100 $ stage output resistance
R4 q4 p4 100 $ stage output resistance
R5 q5 p5 100 $ stage output resistance
R6 q6 p6 100 $ stage output resistance
R7 q7 p7 100 $ stage output resistance
.ends dco_ring
