* wakedet, behavioural
.subckt wakedet vdd vss inp inn arm force fire ib

* bias input
Rib ib vss 14k $ diode input near 0.7 V at 50 uA

* controls
Barm arma vss V = 0.5*(1 + tanh((v(arm,vss) - 0.5*v(vdd,vss))/0.05))
Bforce forcea vss V = 0.5*(1 + tanh((v(force,vss) - 0.5*v(vdd,vss))/0.05))

* input loading
Cinp inp vss 10f $ comparator input pair
Cinn inn vss 10f $ comparator input pair

* comparator with a 50 ps pole
Bcmp cmp vss V = 0.5*(1 + tanh(v(inp,inn)/2m))
Rcmp cmp cmpf 1k $ 50 ps comparator pole with Ccmp
Ccmp cmpf vss 50f $ 50 ps comparator pole with Rcmp

* set-reset state, set by the comparator, force or itself
Bstate vss state I = (v(arma,vss)*(1 - (1 - 0.5*(1 + tanh((v(cmpf,vss) - 0.5)/0.05)))
+ *(1 - v(forcea,vss))*(1 - 0.5*(1 + tanh((v(state,vss) - 0.5)/0.05)))) - v(state,vss))/2k
Cstate state vss 10f $ 20 ps latch time constant with the 2k of Bstate
Rstate state vss 1g $ DC path for the operating point

* output driver
Bfire firea vss V = v(vdd,vss)*v(state,vss)
Rfire firea fire 200 $ output driver resistance

* comparator current until fire is latched
Bsup vdd vss I = 100u*v(arma,vss)*(1 - v(state,vss))
.ends wakedet
