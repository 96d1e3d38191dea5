* RUDI bench channels

* RLGC section
* The weights 0.51826 and 0.73294 make cells spaced sqrt(10) apart sum to R rising as sqrt(f)
* and G rising as f. At 1 GHz the cells realise only 0.930 of rskin and 0.933 of gdiel, so the
* losses given below are those of this netlist as the channels bench measures them. The factors
* 1.52391 and 2.5 are the cells' summed inductive and capacitive share at 1 GHz, which is
* taken out of lline and cline to keep the section at 50 ohm there.
.subckt channel_section a b vss sections=20 delay=0.2n rdc=1 rskin=10 gdiel=1m
.param z0 = 50
.param twopi = 6.2831853
.param rk = {rskin/sections*0.51826}
.param gk = {gdiel/sections*0.73294}
.param cbranch = {gk/(twopi*1g)}
.param lline = {delay*z0/sections - rk*1.52391/(twopi*1g)}
.param cline = {delay/z0/sections - cbranch*2.5}

* series arm
Rdc a s0 {rdc/sections}                                  $ DC resistance of one section
Lline s0 s1 {lline}                                      $ sets 50 ohm with cline at 1 GHz, less the skin cells' own inductance there
Rskin1 s1 s2 {rk*sqrt(0.01)}                             $ skin cell at 10 MHz
Lskin1 s1 s2 {rk*sqrt(0.01)/(twopi*10meg)}               $ puts the cell corner at 10 MHz
Rskin2 s2 s3 {rk*sqrt(0.031623)}                         $ skin cell at 31.6 MHz
Lskin2 s2 s3 {rk*sqrt(0.031623)/(twopi*31.623meg)}       $ puts the cell corner at 31.6 MHz
Rskin3 s3 s4 {rk*sqrt(0.1)}                              $ skin cell at 100 MHz
Lskin3 s3 s4 {rk*sqrt(0.1)/(twopi*100meg)}               $ puts the cell corner at 100 MHz
Rskin4 s4 s5 {rk*sqrt(0.31623)}                          $ skin cell at 316 MHz
Lskin4 s4 s5 {rk*sqrt(0.31623)/(twopi*316.23meg)}        $ puts the cell corner at 316 MHz
Rskin5 s5 s6 {rk}                                        $ skin cell at 1 GHz
Lskin5 s5 s6 {rk/(twopi*1g)}                             $ puts the cell corner at 1 GHz
Rskin6 s6 s7 {rk*sqrt(3.1623)}                           $ skin cell at 3.16 GHz
Lskin6 s6 s7 {rk*sqrt(3.1623)/(twopi*3.1623g)}           $ puts the cell corner at 3.16 GHz
Rskin7 s7 b {rk*sqrt(10)}                                $ skin cell at 10 GHz
Lskin7 s7 b {rk*sqrt(10)/(twopi*10g)}                    $ puts the cell corner at 10 GHz

* shunt arm
Cline b vss {cline}                                      $ line capacitance less the dielectric branches' share at 1 GHz
Rdiel1 b d1 {1/(gk*0.1)}                                 $ dielectric branch at 100 MHz
Cdiel1 d1 vss {cbranch}                                  $ equal in every branch, so G rises as f
Rdiel2 b d2 {1/(gk*0.31623)}                             $ dielectric branch at 316 MHz
Cdiel2 d2 vss {cbranch}                                  $ same as Cdiel1
Rdiel3 b d3 {1/gk}                                       $ dielectric branch at 1 GHz
Cdiel3 d3 vss {cbranch}                                  $ same as Cdiel1
Rdiel4 b d4 {1/(gk*3.1623)}                              $ dielectric branch at 3.16 GHz
Cdiel4 d4 vss {cbranch}                                  $ same as Cdiel1
Rdiel5 b d5 {1/(gk*10)}                                  $ dielectric branch at 10 GHz
Cdiel5 d5 vss {cbranch}                                  $ same as Cdiel1
.ends channel_section

* Long channel sections
.subckt channel_long_section a b vss
X1 a b vss channel_section sections=40 delay=1n rdc=5 rskin=110 gdiel=25m   $ 14.4 dB at 1 GHz over 40 sections of 25 ps
.ends channel_long_section

* Short channel sections
.subckt channel_short_section a b vss
X1 a b vss channel_section sections=20 delay=0.3n rdc=1.5 rskin=39 gdiel=5m $ 4.3 dB at 1 GHz over 20 sections of 15 ps
.ends channel_short_section

* Long channel leg
.subckt channel_long_leg a b vss
X01 a  1  vss channel_long_section
X02 1  2  vss channel_long_section
X03 2  3  vss channel_long_section
X04 3  4  vss channel_long_section
X05 4  5  vss channel_long_section
X06 5  6  vss channel_long_section
X07 6  7  vss channel_long_section
X08 7  8  vss channel_long_section
X09 8  9  vss channel_long_section
X10 9  10 vss channel_long_section
X11 10 11 vss channel_long_section
X12 11 12 vss channel_long_section
X13 12 13 vss channel_long_section
X14 13 14 vss channel_long_section
X15 14 15 vss channel_long_section
X16 15 16 vss channel_long_section
X17 16 17 vss channel_long_section
X18 17 18 vss channel_long_section
X19 18 19 vss channel_long_section
X20 19 20 vss channel_long_section
X21 20 21 vss channel_long_section
X22 21 22 vss channel_long_section
X23 22 23 vss channel_long_section
X24 23 24 vss channel_long_section
X25 24 25 vss channel_long_section
X26 25 26 vss channel_long_section
X27 26 27 vss channel_long_section
X28 27 28 vss channel_long_section
X29 28 29 vss channel_long_section
X30 29 30 vss channel_long_section
X31 30 31 vss channel_long_section
X32 31 32 vss channel_long_section
X33 32 33 vss channel_long_section
X34 33 34 vss channel_long_section
X35 34 35 vss channel_long_section
X36 35 36 vss channel_long_section
X37 36 37 vss channel_long_section
X38 37 38 vss channel_long_section
X39 38 39 vss channel_long_section
X40 39 40 vss channel_long_section
T1 40 vss b vss z0=50 td=1.5n rel=10                    $ bulk delay, 2.5 ns of flight with the ladder
.ends channel_long_leg

* Short channel leg
.subckt channel_short_leg a b vss
X01 a  1  vss channel_short_section
X02 1  2  vss channel_short_section
X03 2  3  vss channel_short_section
X04 3  4  vss channel_short_section
X05 4  5  vss channel_short_section
X06 5  6  vss channel_short_section
X07 6  7  vss channel_short_section
X08 7  8  vss channel_short_section
X09 8  9  vss channel_short_section
X10 9  10 vss channel_short_section
X11 10 11 vss channel_short_section
X12 11 12 vss channel_short_section
X13 12 13 vss channel_short_section
X14 13 14 vss channel_short_section
X15 14 15 vss channel_short_section
X16 15 16 vss channel_short_section
X17 16 17 vss channel_short_section
X18 17 18 vss channel_short_section
X19 18 19 vss channel_short_section
X20 19 20 vss channel_short_section
T1 20 vss b vss z0=50 td=0.35n rel=10                   $ bulk delay, 0.6 ns of flight with the ladder
.ends channel_short_leg

* Board trace
.subckt channel_long inp inn outp outn vss
Cpad_inp inp vss 200f                                    $ transmitter pad and ESD
Cpad_inn inn vss 200f                                    $ transmitter pad and ESD
Xlegp inp outp vss channel_long_leg
Xlegn inn outn vss channel_long_leg
Cpad_outp outp vss 200f                                  $ receiver pad and ESD
Cpad_outn outn vss 200f                                  $ receiver pad and ESD
.ends channel_long

* Package path
.subckt channel_short inp inn outp outn vss
Cpad_inp inp vss 200f                                    $ transmitter pad and ESD
Cpad_inn inn vss 200f                                    $ transmitter pad and ESD
Xlegp inp outp vss channel_short_leg
Xlegn inn outn vss channel_short_leg
Cpad_outp outp vss 200f                                  $ receiver pad and ESD
Cpad_outn outn vss 200f                                  $ receiver pad and ESD
.ends channel_short
