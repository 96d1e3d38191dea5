* retimer, behavioural
.subckt retimer vdd vss q3 q2 q1 q0 ck_ret1 ck_ret0 clk_div d7 d6 d5 d4 d3 d2 d1 d0

* rising-edge flip-flop
  .subckt flop d ck q vdd vss
  Bmaster vss master I = 0.5*(1 - tanh((v(ck,vss) - 0.4*v(vdd,vss))/0.02))
  + *(0.5*(1 + tanh((v(d,vss) - 0.5*v(vdd,vss))/0.05)) - v(master,vss))/1k
  Cmaster master vss 10f $ 10 ps state with the 1k of Bmaster
  Rmaster master vss 1g $ DC path for the operating point
  Bslave vss slave I = 0.5*(1 + tanh((v(ck,vss) - 0.6*v(vdd,vss))/0.02))
  + *(0.5*(1 + tanh((v(master,vss) - 0.5)/0.05)) - v(slave,vss))/1k
  Cslave slave vss 10f $ 10 ps state with the 1k of Bslave
  Rslave slave vss 1g $ DC path for the operating point
  Bq qa vss V = v(vdd,vss)*v(slave,vss)
  Rq qa q 100 $ output driver resistance
  .ends flop

* invert clk_div for the output stage
Bdivb divb vss V = v(vdd,vss) - v(clk_div,vss)

* input loading
Cq0 q0 vss 2f $ flip-flop data pin
Cq1 q1 vss 2f $ flip-flop data pin
Cq2 q2 vss 2f $ flip-flop data pin
Cq3 q3 vss 2f $ flip-flop data pin

* capture slicers 0 and 1 on ck_ret0, 2 and 3 on ck_ret1
Xx0 q0 ck_ret0 x0 vdd vss flop
Xx1 q1 ck_ret0 x1 vdd vss flop
Xx2 q2 ck_ret1 x2 vdd vss flop
Xx3 q3 ck_ret1 x3 vdd vss flop

* bring slicers 0 and 1 onto ck_ret1
Xy0 x0 ck_ret1 y0 vdd vss flop
Xy1 x1 ck_ret1 y1 vdd vss flop

* one ring cycle of four bits
Xz0 y0 ck_ret0 z0 vdd vss flop
Xz1 y1 ck_ret0 z1 vdd vss flop
Xz2 x2 ck_ret0 z2 vdd vss flop
Xz3 x3 ck_ret0 z3 vdd vss flop

* the cycle before
Xw0 z0 ck_ret1 w0 vdd vss flop
Xw1 z1 ck_ret1 w1 vdd vss flop
Xw2 z2 ck_ret1 w2 vdd vss flop
Xw3 z3 ck_ret1 w3 vdd vss flop

* word launched on the falling edge of clk_div, 2 ns ahead of its rising edge
Xd0 w0 divb d0 vdd vss flop
Xd1 w1 divb d1 vdd vss flop
Xd2 w2 divb d2 vdd vss flop
Xd3 w3 divb d3 vdd vss flop
Xd4 z0 divb d4 vdd vss flop
Xd5 z1 divb d5 vdd vss flop
Xd6 z2 divb d6 vdd vss flop
Xd7 z3 divb d7 vdd vss flop

* supply
Bsup vdd vss I = 100u
.ends retimer
