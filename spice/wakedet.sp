* Wake detector

.subckt wakedet vdd vss inp inn arm force fire ib

* take the bias
* The tails are switched at their sources once fire is latched. An NMOS pass on the gate line
* had almost no overdrive at the 0.93 V diode level and settled in over 30 ns at ss.
* The comparator runs whenever the bias is on and fire is low, so it has settled on the idle
* level when arm rises and its start-up cannot set the latch.
xbias_diode ib ib bias_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA per unit, L matches the tails
xbias_on bias_s vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same drop as one unit of tail switch
xrun_n run fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off edge is not timing critical
xrun_p run fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeps the switch gates off fire_b

* input stage
xtail1 t1 ib ts1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 200 uA, copies of the diode
xswitch1 ts1 run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ one per tail unit, so its drop matches bias_on
xin1_p o1n inp t1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ wide for gain, still about 4 fF of CTLE load
xin1_n o1p inn t1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ wide for gain, still about 4 fF of CTLE load
xload1_p vdd o1p vss sky130_fd_pr__res_high_po w=0.35 l=2.5 $ 3.45 kohm, drop of 0.35 V keeps the next pair in saturation
xload1_n vdd o1n vss sky130_fd_pr__res_high_po w=0.35 l=2.5 $ 3.45 kohm, drop of 0.35 V keeps the next pair in saturation

* second stage
xtail2 t2 ib ts2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 200 uA, copies of the diode
xswitch2 ts2 run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ one per tail unit, so its drop matches bias_on
xin2_p o2n o1p t2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ light load on the first stage
xin2_n o2p o1n t2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ light load on the first stage
xload2_p vdd o2p vss sky130_fd_pr__res_high_po w=0.35 l=2.5 $ same as the first stage
xload2_n vdd o2n vss sky130_fd_pr__res_high_po w=0.35 l=2.5 $ same as the first stage

* third stage, shifts down for the output stage
xtail3 t3 ib ts3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 200 uA, copies of the diode
xswitch3 ts3 run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ one per tail unit, so its drop matches bias_on
xin3_p o3n o2p t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the second stage
xin3_n o3p o2n t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the second stage
xload3_p vdd o3p vss sky130_fd_pr__res_high_po w=0.35 l=4 $ 4.9 kohm, drop of 0.5 V sets a low common mode for the output pair
xload3_n vdd o3n vss sky130_fd_pr__res_high_po w=0.35 l=4 $ 4.9 kohm, drop of 0.5 V sets a low common mode for the output pair

* convert to one side
xtail4 t4 ib ts4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 $ 300 uA, copies of the diode
xswitch4 ts4 run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ one per tail unit, so its drop matches bias_on
xin4_p mirror o3p t4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the third stage
xin4_n o4 o3n t4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the third stage
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length keeps the mirror pole high
xmirror_out o4 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length keeps the mirror pole high

* latch fire, fire_b = not(force + arm and (o4 + fire))
* A weak keeper holds fire_b high in place of a full pull-up network. A PMOS gated by o4 fought
* the set stack while o4 rose and cost 27 ps at ss.
xlatch_nf fire_b force vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ training path, not timing critical
xlatch_na fire_b arm latch_m vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ wide two-high stack, sets fire_b fast
xlatch_nh latch_m o4 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ wide two-high stack, sets fire_b fast
xlatch_nk latch_m fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holding path only
xlatch_pf latch_u force vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ reset path, not timing critical
xlatch_pa fire_b arm latch_u vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ reset path, not timing critical
xlatch_pk fire_b fire latch_u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, the set stack overpowers it at once
xfire_n fire fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ falling fire is not timing critical
xfire_p fire fire_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ start delay input, fire output and wire

.ends wakedet
