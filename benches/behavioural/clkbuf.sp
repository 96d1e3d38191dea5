* clkbuf, behavioural
.subckt clkbuf vdd vss p7 p6 p5 p4 p3 p2 p1 p0 en ck_d3 ck_d2 ck_d1 ck_d0 ck_e3 ck_e2 ck_e1 ck_e0 ck_ret1 ck_ret0 clk_div

* enable
Ben ena vss V = 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/0.05))

* phase input loading
Cp0 p0 vss 5f $ ring output load
Cp1 p1 vss 5f $ ring output load
Cp2 p2 vss 5f $ ring output load
Cp3 p3 vss 5f $ ring output load
Cp4 p4 vss 5f $ ring output load
Cp5 p5 vss 5f $ ring output load
Cp6 p6 vss 5f $ ring output load
Cp7 p7 vss 5f $ ring output load

* buffers, each phase against its complement
Bck_d0 ck_d0a vss V = v(vdd,vss)*v(ena,vss)*0.5*(1 + tanh(v(p0,p4)/0.1))
Rck_d0 ck_d0a ck_d0 50 $ output driver resistance
Bck_d1 ck_d1a vss V = v(vdd,vss)*v(ena,vss)*0.5*(1 + tanh(v(p2,p6)/0.1))
Rck_d1 ck_d1a ck_d1 50 $ output driver resistance
Bck_d2 ck_d2a vss V = v(vdd,vss)*v(ena,vss)*0.5*(1 + tanh(v(p4,p0)/0.1))
Rck_d2 ck_d2a ck_d2 50 $ output driver resistance
Bck_d3 ck_d3a vss V = v(vdd,vss)*v(ena,vss)*0.5*(1 + tanh(v(p6,p2)/0.1))
Rck_d3 ck_d3a ck_d3 50 $ output driver resistance
Bck_e0 ck_e0a vss V = v(vdd,vss)*v(ena,vss)*0.5*(1 + tanh(v(p1,p5)/0.1))
Rck_e0 ck_e0a ck_e0 50 $ output driver resistance
Bck_e1 ck_e1a vss V = v(vdd,vss)*v(ena,vss)*0.5*(1 + tanh(v(p3,p7)/0.1))
Rck_e1 ck_e1a ck_e1 50 $ output driver resistance
Bck_e2 ck_e2a vss V = v(vdd,vss)*v(ena,vss)*0.5*(1 + tanh(v(p5,p1)/0.1))
Rck_e2 ck_e2a ck_e2 50 $ output driver resistance
Bck_e3 ck_e3a vss V = v(vdd,vss)*v(ena,vss)*0.5*(1 + tanh(v(p7,p3)/0.1))
Rck_e3 ck_e3a ck_e3 50 $ output driver resistance
Bck_ret0 ck_ret0a vss V = v(vdd,vss)*v(ena,vss)*0.5*(1 + tanh(v(p6,p2)/0.1))
Rck_ret0 ck_ret0a ck_ret0 50 $ output driver resistance
Bck_ret1 ck_ret1a vss V = v(vdd,vss)*v(ena,vss)*0.5*(1 + tanh(v(p2,p6)/0.1))
Rck_ret1 ck_ret1a ck_ret1 50 $ output driver resistance

* divide p0 by two, master-slave with non-overlapping thresholds
* The master closes before the slave opens, so the loop through the inverted slave cannot race.
Bmaster vss master I = (v(ena,vss)*0.5*(1 - tanh((v(p0,p4) + 0.4)/0.05))
+ *(1 - 0.5*(1 + tanh((v(slave,vss) - 0.5)/0.05)) - v(master,vss)) - (1 - v(ena,vss))*v(master,vss))/1k
Cmaster master vss 10f $ 10 ps divider state with the 1k of Bmaster
Rmaster master vss 1g $ DC path for the operating point
Bslave vss slave I = (v(ena,vss)*0.5*(1 + tanh((v(p0,p4) - 0.4)/0.05))
+ *(0.5*(1 + tanh((v(master,vss) - 0.5)/0.05)) - v(slave,vss)) - (1 - v(ena,vss))*v(slave,vss))/1k
Cslave slave vss 10f $ 10 ps divider state with the 1k of Bslave
Rslave slave vss 1g $ DC path for the operating point
Bdiv diva vss V = v(vdd,vss)*v(ena,vss)*v(slave,vss)
Rdiv diva clk_div 50 $ output driver resistance

* supply
Bsup vdd vss I = 400u*v(ena,vss)
.ends clkbuf
