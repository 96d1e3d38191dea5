* slicer, behavioural
.subckt slicer vdd vss inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0

* input and clock loading
Cinp inp vss 4f $ input pair gate
Cinn inn vss 4f $ input pair gate
Cclk clk vss 5f $ clock pin

* trim offset, 2 mV a step, trim5 high for negative
Btrim trimv vss V = 2m*(1 - 2*0.5*(1 + tanh((v(trim5,vss) - 0.5*v(vdd,vss))/0.05)))
+ *(16*0.5*(1 + tanh((v(trim4,vss) - 0.5*v(vdd,vss))/0.05))
+ + 8*0.5*(1 + tanh((v(trim3,vss) - 0.5*v(vdd,vss))/0.05))
+ + 4*0.5*(1 + tanh((v(trim2,vss) - 0.5*v(vdd,vss))/0.05))
+ + 2*0.5*(1 + tanh((v(trim1,vss) - 0.5*v(vdd,vss))/0.05))
+ + 1*0.5*(1 + tanh((v(trim0,vss) - 0.5*v(vdd,vss))/0.05)))

* decision tracks the input while clk is low
Bsample vss sample I = 0.5*(1 - tanh((v(clk,vss) - 0.4*v(vdd,vss))/0.02))
+ *(0.5*(1 + tanh((v(inp,inn) + v(trimv,vss))/0.5m)) - v(sample,vss))/500
Csample sample vss 5f $ 2.5 ps tracking with the 500 ohm of Bsample
Rsample sample vss 1g $ DC path for the operating point

* latch copies the held decision while clk is high, 50 ps regeneration
Blatch vss latch I = 0.5*(1 + tanh((v(clk,vss) - 0.6*v(vdd,vss))/0.02))
+ *(0.5*(1 + tanh((v(sample,vss) - 0.5)/0.05)) - v(latch,vss))/5k
Clatch latch vss 10f $ 50 ps regeneration with the 5k of Blatch
Rlatch latch vss 1g $ DC path for the operating point

* outputs
Bq qa vss V = v(vdd,vss)*v(latch,vss)
Bqb qba vss V = v(vdd,vss)*(1 - v(latch,vss))
Rq qa q 200 $ latch output resistance
Rqb qba qb 200 $ latch output resistance

* supply
Bsup vdd vss I = 35u
.ends slicer
