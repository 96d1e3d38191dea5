* start_delay, behavioural
.subckt start_delay vdd vss in out code6 code5 code4 code3 code2 code1 code0 en

* controls
Ben ena vss V = 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/0.05))
Bin ina vss V = 0.5*(1 + tanh((v(in,vss) - 0.5*v(vdd,vss))/0.05))
Bcode codev vss V = 64*0.5*(1 + tanh((v(code6,vss) - 0.5*v(vdd,vss))/0.05))
+ + 32*0.5*(1 + tanh((v(code5,vss) - 0.5*v(vdd,vss))/0.05))
+ + 16*0.5*(1 + tanh((v(code4,vss) - 0.5*v(vdd,vss))/0.05))
+ + 8*0.5*(1 + tanh((v(code3,vss) - 0.5*v(vdd,vss))/0.05))
+ + 4*0.5*(1 + tanh((v(code2,vss) - 0.5*v(vdd,vss))/0.05))
+ + 2*0.5*(1 + tanh((v(code1,vss) - 0.5*v(vdd,vss))/0.05))
+ + 0.5*(1 + tanh((v(code0,vss) - 0.5*v(vdd,vss))/0.05))

* input loading
Cin in vss 3f $ first inverter gate

* ramp of 1 V/ns while in is high, clamped near 2 V, reset in 10 ps when in falls
Bramp vss ramp I = v(ena,vss)*v(ina,vss)*100u*(1 - 0.5*(1 + tanh((v(ramp,vss) - 2)/0.02)))
+ - (1 - v(ena,vss)*v(ina,vss))*v(ramp,vss)/100
Cramp ramp vss 100f $ 1 V/ns from the 100 uA of Bramp
Rramp ramp vss 1g $ DC path for the operating point

* threshold at 250 ps plus 10 ps a step
Bout outa vss V = v(vdd,vss)*v(ena,vss)*0.5*(1 + tanh((v(ramp,vss) - 0.25 - 0.01*v(codev,vss))/0.005))
Rout outa out 200 $ output driver resistance

* supply
Bsup vdd vss I = 20u*v(ena,vss)
.ends start_delay
