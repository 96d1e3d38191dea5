* Current-fed ring oscillator with start gate

.subckt dco_ring vdd vss en iout start p7 p6 p5 p4 p3 p2 p1 p0

* gate stage 0 with holdg and rung
XMPG0a sa0 holdg iout iout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the input device to keep the stack fast
XMPI0a a1 a0 sa0 iout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the rise delay at the ring current
XMNI0a a1 a0 ta0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for drive at a 1 V ring supply
XMNG0a ta0 rung vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the input device to keep the stack fast
XMNF0a a1 holdg vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the output low against the keeper
XMPF0a a1 vdd iout iout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load dummy, matches stage 0
XMPG0b sb0 holdg iout iout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the input device to keep the stack fast
XMPI0b b1 b0 sb0 iout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the rise delay at the ring current
XMNI0b b1 b0 tb0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for drive at a 1 V ring supply
XMNG0b tb0 rung vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the input device to keep the stack fast
XMNF0b b1 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ load dummy, matches stage 0
XMPF0b b1 rung iout iout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the output high against the keeper
XMPK0a b1 a1 iout iout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper at half the stage strength
XMNK0a b1 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper at half the stage strength
XMPK0b a1 b1 iout iout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper at half the stage strength
XMNK0b a1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper at half the stage strength

* pin the inner stack nodes while held
* Left floating, sa0, sb0 and tb0 reached other levels after a wake than in the operating point, which moved
* the first edge by 7 ps at ss and 0 C. Each is pinned to the level where its input device passes no current.
XMNS0a sa0 holdg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while running
XMNT0a ta0 holdg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while running
XMPS0b sb0 rung iout iout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while running
XMPT0b tb0 rung iout iout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while running

* build stage 1
XMPG1a sa1 vss iout iout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the input device to keep the stack fast
XMPI1a a2 a1 sa1 iout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the rise delay at the ring current
XMNI1a a2 a1 ta1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for drive at a 1 V ring supply
XMNG1a ta1 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the input device to keep the stack fast
XMNF1a a2 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ load dummy, matches stage 0
XMPF1a a2 vdd iout iout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load dummy, matches stage 0
XMPG1b sb1 vss iout iout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the input device to keep the stack fast
XMPI1b b2 b1 sb1 iout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the rise delay at the ring current
XMNI1b b2 b1 tb1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for drive at a 1 V ring supply
XMNG1b tb1 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the input device to keep the stack fast
XMNF1b b2 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ load dummy, matches stage 0
XMPF1b b2 vdd iout iout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load dummy, matches stage 0
XMPK1a b2 a2 iout iout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper at half the stage strength
XMNK1a b2 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper at half the stage strength
XMPK1b a2 b2 iout iout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper at half the stage strength
XMNK1b a2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper at half the stage strength
XMNS1a sa1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy, matches stage 0
XMNT1a ta1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy, matches stage 0
XMPS1b sb1 vdd iout iout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy, matches stage 0
XMPT1b tb1 vdd iout iout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy, matches stage 0

* build stage 2
XMPG2a sa2 vss iout iout sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ twice the input device, 1.1x for stage 3's wider inputs
XMPI2a a3 a2 sa2 iout sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ rise delay, 1.1x to drive stage 3's wider inputs
XMNI2a a3 a2 ta2 vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ lvt, 1.1x to drive stage 3's wider inputs
XMNG2a ta2 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ twice the input device, 1.1x for stage 3's wider inputs
XMNF2a a3 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ load dummy, matches stage 0
XMPF2a a3 vdd iout iout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load dummy, matches stage 0
XMPG2b sb2 vss iout iout sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ twice the input device, 1.1x for stage 3's wider inputs
XMPI2b b3 b2 sb2 iout sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ rise delay, 1.1x to drive stage 3's wider inputs
XMNI2b b3 b2 tb2 vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ lvt, 1.1x to drive stage 3's wider inputs
XMNG2b tb2 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ twice the input device, 1.1x for stage 3's wider inputs
XMNF2b b3 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ load dummy, matches stage 0
XMPF2b b3 vdd iout iout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load dummy, matches stage 0
XMPK2a b3 a3 iout iout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper as in stage 0, so every stage node has the same keeper load
XMNK2a b3 a3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper as in stage 0, so every stage node has the same keeper load
XMPK2b a3 b3 iout iout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper as in stage 0, so every stage node has the same keeper load
XMNK2b a3 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper as in stage 0, so every stage node has the same keeper load
XMNS2a sa2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy, matches stage 0
XMNT2a ta2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy, matches stage 0
XMPS2b sb2 vdd iout iout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy, matches stage 0
XMPT2b tb2 vdd iout iout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy, matches stage 0

* cross stage 3 back to stage 0
* Stage 3 is 1.45 times as wide as stage 0 because its outputs run the row's whole length back to stage 0,
* and stage 2 is 1.1 times as wide to drive it. At equal sizes the schematic put p3 and p7 71 ps early at ff.
* The fixed wire is a larger share of the load at ff, so 1.5 left ss 14 ps late at p3 and 1.4 left ff 13 ps early.
XMPG3a sa3 vss iout iout sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ twice the input device, 1.45x for the return to stage 0
XMPI3a b0 a3 sa3 iout sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ rise delay, 1.45x to drive the 60 um return to stage 0
XMNI3a b0 a3 ta3 vss sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ lvt, 1.45x to drive the 60 um return to stage 0
XMNG3a ta3 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ twice the input device, 1.45x for the return to stage 0
XMNF3a b0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ load dummy, matches stage 0
XMPF3a b0 vdd iout iout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load dummy, matches stage 0
XMPG3b sb3 vss iout iout sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ twice the input device, 1.45x for the return to stage 0
XMPI3b a0 b3 sb3 iout sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ rise delay, 1.45x to drive the 60 um return to stage 0
XMNI3b a0 b3 tb3 vss sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ lvt, 1.45x to drive the 60 um return to stage 0
XMNG3b tb3 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ twice the input device, 1.45x for the return to stage 0
XMNF3b a0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ load dummy, matches stage 0
XMPF3b a0 vdd iout iout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load dummy, matches stage 0
XMPK3a a0 b0 iout iout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper as in stage 0, so every stage node has the same keeper load
XMNK3a a0 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper as in stage 0, so every stage node has the same keeper load
XMPK3b b0 a0 iout iout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper as in stage 0, so every stage node has the same keeper load
XMNK3b b0 a0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper as in stage 0, so every stage node has the same keeper load
XMNS3a sa3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy, matches stage 0
XMNT3a ta3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy, matches stage 0
XMPS3b sb3 vdd iout iout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy, matches stage 0
XMPT3b tb3 vdd iout iout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy, matches stage 0

* clamp the ring supply while held
* The clamp keeps iout near its running level, so the DAC output stays in saturation and the first cycles after start run at the settled frequency.
* The DAC puts about 0.5 pF on iout. An NMOS diode alone made a 2.7 ns pole at ss, and a wide PMOS diode alone sat
* 0.1 V low at 105 C. The parallel pair gives about 3.3 kohm at 75 uA, and its level falls by about 0.3 mV/C, which keeps
* the ring's share of the start latency falling with temperature against the rising start delay line.
XMPCL clamp clamp iout iout sky130_fd_pr__pfet_01v8 w=3 l=0.45 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lowers the resistance
XMNCL iout iout clamp vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sets the level and its drift
XMNCS clamp holdg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small drop

* detect iout off
* With iout off in SLEEP both shifter inputs are low, both latch nodes float high and the weak
* cross pair fought its inverters for 20 uA a stage. sleep enables XMKG0 to XMKG3 only then, and
* they pull one side of each shifter into the held state. Enabled all the time they skewed the phases.
XMSDp sleep iout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, off once iout is up
XMSDn sleep iout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls sleep low above about 0.6 V

* restore p0 and p4 to full swing
* Each pull-up of a shifter runs through a PMOS gated by the input that pulls the same node down. At ff and
* 105 C the ring swings only 0.82 V at band 0, code 0, and plain cross-coupled pull-ups held the shifters.
* The gated PMOS sits at vdd, so the node between the two stays near vdd while held. The other order left it
* floating, and it moved the first edge by 7 ps between a wake and the operating point.
* A latch node rises only after the other side has fallen through the two-high pull-up, so at ss the schematic
* holds it high for 37% of the period. The two inverters after it are skewed toward a long high phase to
* restore the duty, and their delay shrinks at the fast corners, so tt and ff stay near 50% as well.
XMNL0a hb0 a0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide to overpower the pull-up at 1 V gate drive
XMNL0b ha0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide to overpower the pull-up at 1 V gate drive
XMPW0a uha0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakens the pull-up while the input pulls down
XMPL0a ha0 hb0 uha0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a longer pull-up skewed the duty
XMPW0b uhb0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakens the pull-up while the input pulls down
XMPL0b hb0 ha0 uhb0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a longer pull-up skewed the duty
XMKG0 ha0 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on only while iout is off, without a series device whose node would float
XMKE0 hb0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, gives the other side the same load
XMN10a na0 ha0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the PMOS, takes the late rise early
XMP10a na0 ha0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the shifter
XMN10b nb0 hb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the PMOS, takes the late rise early
XMP10b nb0 hb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the shifter
XMNX0a nb0 na0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMPX0a nb0 na0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMNX0b na0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMPX0b na0 nb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMNO0a p0 na0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two clock buffer inputs
XMPO0a p0 na0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the NMOS, so the phase rises early
XMNO0b p4 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two clock buffer inputs
XMPO0b p4 nb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the NMOS, so the phase rises early

* restore p5 and p1 to full swing
XMNL1a hb1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide to overpower the pull-up at 1 V gate drive
XMNL1b ha1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide to overpower the pull-up at 1 V gate drive
XMPW1a uha1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakens the pull-up while the input pulls down
XMPL1a ha1 hb1 uha1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a longer pull-up skewed the duty
XMPW1b uhb1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakens the pull-up while the input pulls down
XMPL1b hb1 ha1 uhb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a longer pull-up skewed the duty
XMKG1 ha1 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on only while iout is off, without a series device whose node would float
XMKE1 hb1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, gives the other side the same load
XMN11a na1 ha1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the PMOS, takes the late rise early
XMP11a na1 ha1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the shifter
XMN11b nb1 hb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the PMOS, takes the late rise early
XMP11b nb1 hb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the shifter
XMNX1a nb1 na1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMPX1a nb1 na1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMNX1b na1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMPX1b na1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMNO1a p5 na1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two clock buffer inputs
XMPO1a p5 na1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the NMOS, so the phase rises early
XMNO1b p1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two clock buffer inputs
XMPO1b p1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the NMOS, so the phase rises early

* restore p2 and p6 to full swing
XMNL2a hb2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide to overpower the pull-up at 1 V gate drive
XMNL2b ha2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide to overpower the pull-up at 1 V gate drive
XMPW2a uha2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakens the pull-up while the input pulls down
XMPL2a ha2 hb2 uha2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a longer pull-up skewed the duty
XMPW2b uhb2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakens the pull-up while the input pulls down
XMPL2b hb2 ha2 uhb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a longer pull-up skewed the duty
XMKG2 hb2 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on only while iout is off, without a series device whose node would float
XMKE2 ha2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, gives the other side the same load
XMN12a na2 ha2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the PMOS, takes the late rise early
XMP12a na2 ha2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the shifter
XMN12b nb2 hb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the PMOS, takes the late rise early
XMP12b nb2 hb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the shifter
XMNX2a nb2 na2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMPX2a nb2 na2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMNX2b na2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMPX2b na2 nb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMNO2a p2 na2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two clock buffer inputs
XMPO2a p2 na2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the NMOS, so the phase rises early
XMNO2b p6 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two clock buffer inputs
XMPO2b p6 nb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the NMOS, so the phase rises early

* restore p7 and p3 to full swing
XMNL3a hb3 a3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide to overpower the pull-up at 1 V gate drive
XMNL3b ha3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide to overpower the pull-up at 1 V gate drive
XMPW3a uha3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakens the pull-up while the input pulls down
XMPL3a ha3 hb3 uha3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a longer pull-up skewed the duty
XMPW3b uhb3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakens the pull-up while the input pulls down
XMPL3b hb3 ha3 uhb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a longer pull-up skewed the duty
XMKG3 ha3 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on only while iout is off, without a series device whose node would float
XMKE3 hb3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, gives the other side the same load
XMN13a na3 ha3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the PMOS, takes the late rise early
XMP13a na3 ha3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the shifter
XMN13b nb3 hb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the PMOS, takes the late rise early
XMP13b nb3 hb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the shifter
XMNX3a nb3 na3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMPX3a nb3 na3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMNX3b na3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMPX3b na3 nb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross pair, pulls the crossings together
XMNO3a p7 na3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two clock buffer inputs
XMPO3a p7 na3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the NMOS, so the phase rises early
XMNO3b p3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two clock buffer inputs
XMPO3b p3 nb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the NMOS, so the phase rises early

* tap every phase with equal load
XMNT0 tap0 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same input load as the gate logic
XMPT0 tap0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as the gate logic
XMNT1 tap1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same input load as the gate logic
XMPT1 tap1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as the gate logic
XMNT2 tap2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same input load as the gate logic
XMPT2 tap2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as the gate logic
XMNT3 tap3 p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same input load as the gate logic
XMPT3 tap3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as the gate logic
XMNT4 tap4 p4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same input load as the gate logic
XMPT4 tap4 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as the gate logic
XMNT5 tap5 p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same input load as the gate logic
XMPT5 tap5 p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as the gate logic
XMNT6 tap6 p6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same input load as the gate logic
XMPT6 tap6 p6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as the gate logic
XMNT7 tap7 p7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same input load as the gate logic
XMPT7 tap7 p7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as the gate logic

* register start's fall on p1, then on p5
* The second flop takes p5, a quarter period ahead of the window, so it changes only while the window is shut,
* and the first has half a period to resolve a fall that came with its clock edge. Both on one phase cost a
* whole period more, and the stop must end before en_clk falls two reference cycles after arm at the longest
* start delay. start sets both at once, so a short burst is stopped through them too.
XMNSB startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on start
XMPSB startb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on start
XMNC1 sck1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, local clock
XMPC1 sck1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, local clock
XMNC5 sck5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, local clock
XMPC5 sck5 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, local clock
XMNQ1a f1_m1 tap1 start vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMPQ1a f1_m1 sck1 start vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMNQ1b f1_m2 f1_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMPQ1b f1_m2 f1_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMNQ1c f1_m3 f1_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMPQ1c f1_m3 f1_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMNQ1d f1_m1 sck1 f1_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMPQ1d f1_m1 tap1 f1_m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMNQ1e f1_s1 sck1 f1_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMPQ1e f1_s1 tap1 f1_m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMNQ1f run1 f1_s1 x1_q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XMNQ1i x1_q startb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XMPQ1f run1 f1_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMPQ1i run1 startb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the flop while start is high
XMNQ1g stop1 run1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMPQ1g stop1 run1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMNQ1h f1_s1 tap1 stop1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMPQ1h f1_s1 sck1 stop1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMNQ2a f2_m1 tap5 run1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMPQ2a f2_m1 sck5 run1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMNQ2b f2_m2 f2_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMPQ2b f2_m2 f2_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMNQ2c f2_m3 f2_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMPQ2c f2_m3 f2_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMNQ2d f2_m1 sck5 f2_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMPQ2d f2_m1 tap5 f2_m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMNQ2e f2_s1 sck5 f2_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMPQ2e f2_s1 tap5 f2_m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMNQ2f run2 f2_s1 x2_q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XMNQ2i x2_q startb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XMPQ2f run2 f2_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMPQ2i run2 startb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the flop while start is high
XMNQ2g stopped run2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMPQ2g stopped run2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMNQ2h f2_s1 tap5 stopped vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMPQ2h f2_s1 sck5 stopped vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate

* open the stop window while p7 and p4 are high
XMPS1 ws tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled, a quick rise keeps the one-stage window wide
XMPS2 window tap7 ws vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled, a quick rise keeps the one-stage window wide
XMNS1 window tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMNS2 window tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* invert en for the preset
XMNEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMPEN enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter

* set hold in the window once stopped, clear it on start, preset it while en is low
* hold is set only while p7 and p4 are both high, where stage 0 already sits in its held state, and start's
* rise clears it at once without passing the flops.
XMPY1 wy hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMPY2 wz window wy vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMPY3 wz stopped wy vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMPY4 ylatch enb wz vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMNY1 ylatch hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMNY2 ylatch window wx vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tripled for the two-high stack on the set path
XMNY3 wx stopped vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tripled for the two-high stack on the set path
XMNY4 ylatch enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMPH1 wh start vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ wide, hold must rise within one stage of window
XMPH2 hold ylatch wh vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ wide, hold must rise within one stage of window
XMNH1 hold start vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast release on start
XMNH2 hold ylatch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast release on start

* drive the stage 0 gates
XMNR rung hold vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stiff against coupling from the stage
XMPR rung hold vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stiff against coupling from the stage
XMNH3 hold1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
XMPH3 hold1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver
XMNH4 holdg hold1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stiff against coupling from the stage
XMPH4 holdg hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stiff against coupling from the stage

* wire loads from the floorplan
Ccw_iout iout vss 12f $ 80 um, supply along the stage row with stubs to the stages and the clamp
Ccw_a0 a0 vss 9f $ 60 um, crosses back from stage 3 over the whole row
Ccw_b0 b0 vss 9f $ 60 um, crosses back from stage 3 over the whole row
Ccw_a1 a1 vss 3f $ 20 um, stage 0 to stage 1 and its shifter
Ccw_b1 b1 vss 3f $ 20 um, stage 0 to stage 1 and its shifter
Ccw_a2 a2 vss 3f $ 20 um, stage 1 to stage 2 and its shifter
Ccw_b2 b2 vss 3f $ 20 um, stage 1 to stage 2 and its shifter
Ccw_a3 a3 vss 3f $ 20 um, stage 2 to stage 3 and its shifter
Ccw_b3 b3 vss 3f $ 20 um, stage 2 to stage 3 and its shifter
Ccw_ha0 ha0 vss 1.2f $ 8 um, across shifter 0
Ccw_hb0 hb0 vss 1.2f $ 8 um, across shifter 0
Ccw_ha1 ha1 vss 1.2f $ 8 um, across shifter 1
Ccw_hb1 hb1 vss 1.2f $ 8 um, across shifter 1
Ccw_ha2 ha2 vss 1.2f $ 8 um, across shifter 2
Ccw_hb2 hb2 vss 1.2f $ 8 um, across shifter 2
Ccw_ha3 ha3 vss 1.2f $ 8 um, across shifter 3
Ccw_hb3 hb3 vss 1.2f $ 8 um, across shifter 3
Ccw_na0 na0 vss 0.9f $ 6 um, shifter 0 inverter to its driver and cross pair
Ccw_nb0 nb0 vss 0.9f $ 6 um, shifter 0 inverter to its driver and cross pair
Ccw_na1 na1 vss 0.9f $ 6 um, shifter 1 inverter to its driver and cross pair
Ccw_nb1 nb1 vss 0.9f $ 6 um, shifter 1 inverter to its driver and cross pair
Ccw_na2 na2 vss 0.9f $ 6 um, shifter 2 inverter to its driver and cross pair
Ccw_nb2 nb2 vss 0.9f $ 6 um, shifter 2 inverter to its driver and cross pair
Ccw_na3 na3 vss 0.9f $ 6 um, shifter 3 inverter to its driver and cross pair
Ccw_nb3 nb3 vss 0.9f $ 6 um, shifter 3 inverter to its driver and cross pair
Ccw_p0 p0 vss 1.5f $ 10 um, driver and tap to the ring's edge
Ccw_p1 p1 vss 1.5f $ 10 um, driver and tap to the ring's edge
Ccw_p2 p2 vss 1.5f $ 10 um, driver and tap to the ring's edge
Ccw_p3 p3 vss 1.5f $ 10 um, driver and tap to the ring's edge
Ccw_p4 p4 vss 1.5f $ 10 um, driver and tap to the ring's edge
Ccw_p5 p5 vss 1.5f $ 10 um, driver and tap to the ring's edge
Ccw_p6 p6 vss 1.5f $ 10 um, driver and tap to the ring's edge
Ccw_p7 p7 vss 1.5f $ 10 um, driver and tap to the ring's edge

.ends dco_ring
