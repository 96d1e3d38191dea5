* Wake detector

.subckt wakedet vdd vss inp inn arm force fire ib

* take the bias, gated off once fire is latched
xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA at a moderate overdrive, L matches the tails
xbias_pass ib fire_b nbias vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ carries gate charge only
xbias_off nbias fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ carries gate charge only

* input stage
xtail1 t1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ 200 uA, copies of the diode
xin1_p o1n inp t1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input load near 10 fF, offset sigma about 7 mV
xin1_n o1p inn t1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input load near 10 fF, offset sigma about 7 mV
xload1_p vdd o1p vss sky130_fd_pr__res_high_po w=0.35 l=2.1 $ drop of 0.3 V keeps the next pair in saturation
xload1_n vdd o1n vss sky130_fd_pr__res_high_po w=0.35 l=2.1 $ drop of 0.3 V keeps the next pair in saturation

* second stage
xtail2 t2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ 200 uA, copies of the diode
xin2_p o2n o1p t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the first stage
xin2_n o2p o1n t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the first stage
xload2_p vdd o2p vss sky130_fd_pr__res_high_po w=0.35 l=2.1 $ same as the first stage
xload2_n vdd o2n vss sky130_fd_pr__res_high_po w=0.35 l=2.1 $ same as the first stage

* third stage, shifts down for the output stage
xtail3 t3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ 200 uA, copies of the diode
xin3_p o3n o2p t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the second stage
xin3_n o3p o2n t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the second stage
xload3_p vdd o3p vss sky130_fd_pr__res_high_po w=0.35 l=4 $ larger drop sets a low common mode for the output pair
xload3_n vdd o3n vss sky130_fd_pr__res_high_po w=0.35 l=4 $ larger drop sets a low common mode for the output pair

* convert to one side
xtail4 t4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ 300 uA, copies of the diode
xin4_p mirror o3p t4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the third stage
xin4_n o4 o3n t4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the third stage
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short mirror, its pole sets the output edge
xmirror_out o4 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short mirror, its pole sets the output edge

* latch, fire_b = not(force + arm and (o4 + fire))
xlatch_nf fire_b force vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the two-high stack
xlatch_na fire_b arm latch_m vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ two-high stack, fast set
xlatch_nh latch_m o4 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ two-high stack, fast set
xlatch_nk latch_m fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holding path only
xlatch_pf latch_u force vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ reset path, not timing critical
xlatch_pa fire_b arm latch_u vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ reset path, not timing critical
xlatch_pk fire_b fire latch_u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, o4 overpowers it without a fight
xfire_n fire fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start delay input, the fire output and their wire
xfire_p fire fire_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ start delay input, the fire output and their wire

.ends wakedet
