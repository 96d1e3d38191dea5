* ctle, behavioural
.subckt ctle vdd vss inp inn outp outn en cal code3 code2 code1 code0 ib

* bias input, a diode load near 0.7 V
Rib ib vss 14k $ diode input near 0.7 V at 50 uA

* controls
Ben ena vss V = 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/0.05))
Bcal cala vss V = 0.5*(1 + tanh((v(cal,vss) - 0.5*v(vdd,vss))/0.05))
Bcode kc vss V = (10.3/15)*(8*0.5*(1 + tanh((v(code3,vss) - 0.5*v(vdd,vss))/0.05))
+ + 4*0.5*(1 + tanh((v(code2,vss) - 0.5*v(vdd,vss))/0.05))
+ + 2*0.5*(1 + tanh((v(code1,vss) - 0.5*v(vdd,vss))/0.05))
+ + 0.5*(1 + tanh((v(code0,vss) - 0.5*v(vdd,vss))/0.05)))

* input loading
Cinp inp vss 60f $ input pair and wiring
Cinn inn vss 60f $ input pair and wiring

* peaking: a high-pass branch at 1.5 GHz added with gain kc
Bin vd vss V = v(inp,inn)
Chp vd hp 1p $ high-pass corner at 1.5 GHz with Rhp
Rhp hp vss 106 $ high-pass corner at 1.5 GHz with Chp
Bsum sum vss V = 0.3*(v(vd,vss) + v(kc,vss)*v(hp,vss))

* second pole at 4 GHz
Rlp sum lp 100 $ second pole at 4 GHz with Clp
Clp lp vss 0.4p $ second pole at 4 GHz with Rlp

* output stage, 1 Vppd soft limit, 300 ohm source
Bop opos vss V = v(vdd,vss)*(1 - v(ena,vss)) + v(ena,vss)*(1.45 + 0.25*(1 - v(cala,vss))*tanh(v(lp,vss)/0.5))
Bon oneg vss V = v(vdd,vss)*(1 - v(ena,vss)) + v(ena,vss)*(1.45 - 0.25*(1 - v(cala,vss))*tanh(v(lp,vss)/0.5))
Rop opos outp 300 $ about the load resistance of the output stage
Ron oneg outn 300 $ about the load resistance of the output stage

* supply, 1.6 mA when enabled
Bsup vdd vss I = 1.6m*v(ena,vss)
.ends ctle
