* dco_dac, behavioural
.subckt dco_dac vdd vss en band3 band2 band1 band0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ib iout

* bias input
Rib ib vss 14k $ diode input near 0.7 V at 50 uA

* controls
Ben ena vss V = 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/0.05))
Bband bandv vss V = 8*0.5*(1 + tanh((v(band3,vss) - 0.5*v(vdd,vss))/0.05))
+ + 4*0.5*(1 + tanh((v(band2,vss) - 0.5*v(vdd,vss))/0.05))
+ + 2*0.5*(1 + tanh((v(band1,vss) - 0.5*v(vdd,vss))/0.05))
+ + 1*0.5*(1 + tanh((v(band0,vss) - 0.5*v(vdd,vss))/0.05))
Bcode codev vss V = 512*0.5*(1 + tanh((v(code9,vss) - 0.5*v(vdd,vss))/0.05))
+ + 256*0.5*(1 + tanh((v(code8,vss) - 0.5*v(vdd,vss))/0.05))
+ + 128*0.5*(1 + tanh((v(code7,vss) - 0.5*v(vdd,vss))/0.05))
+ + 64*0.5*(1 + tanh((v(code6,vss) - 0.5*v(vdd,vss))/0.05))
+ + 32*0.5*(1 + tanh((v(code5,vss) - 0.5*v(vdd,vss))/0.05))
+ + 16*0.5*(1 + tanh((v(code4,vss) - 0.5*v(vdd,vss))/0.05))
+ + 8*0.5*(1 + tanh((v(code3,vss) - 0.5*v(vdd,vss))/0.05))
+ + 4*0.5*(1 + tanh((v(code2,vss) - 0.5*v(vdd,vss))/0.05))
+ + 2*0.5*(1 + tanh((v(code1,vss) - 0.5*v(vdd,vss))/0.05))
+ + 1*0.5*(1 + tanh((v(code0,vss) - 0.5*v(vdd,vss))/0.05))

* output current, 0.8 uA per MHz of ring frequency
* Bands step by 15% and the fine code spans 24% of its band, so neighbouring bands overlap.
Bout vdd iout I = v(ena,vss)*392u*pwr(1.15, v(bandv,vss) - 7)*(1 + 0.24*(v(codev,vss) - 512)/1024)
+ *0.5*(1 + tanh((v(vdd,iout) - 0.2)/0.05))

* supply
Bsup vdd vss I = 50u*v(ena,vss)
.ends dco_dac
