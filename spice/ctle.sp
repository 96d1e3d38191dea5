* Two-stage CTLE

.subckt ctle vdd vss inp inn outp outn en cal code3 code2 code1 code0 ib

* Decode enable and cal
XIen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum static logic
XIen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XNcal_pa nor_a enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum static logic
XNcal_pb on1 cal nor_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum static logic
XNcal_na on1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XNcal_nb on1 cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* Invert the code for the resistor legs
XIcode0_p codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum static logic
XIcode0_n codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XIcode1_p codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum static logic
XIcode1_n codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XIcode2_p codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum static logic
XIcode2_n codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XIcode3_p codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum static logic
XIcode3_n codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* Take the tail bias
XDib ib ib ibs vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ two tail units at 50 uA
XEdib ibs vdd vss vss sky130_fd_pr__nfet_01v8 w=1.14 l=0.15 ad=0.3306 as=0.3306 pd=2.86 ps=2.86 $ same drop as the tail switches

* Amplify in stage 1
XM1p o1n inp s1p vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ gm/ID about 13 at the tail current
XM1n o1p inn s1n vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ gm/ID about 13 at the tail current
XRL1p vdd o1p vss sky130_fd_pr__res_high_po w=4 l=9.83 $ 900 ohm, drops about 0.32 V at tt
XRL1n vdd o1n vss sky130_fd_pr__res_high_po w=4 l=9.83 $ 900 ohm, drops about 0.32 V at tt

* Sink stage 1 tails
XT1p s1p ib t1p vss sky130_fd_pr__nfet_01v8 w=27.3 l=0.35 nf=4 ad=3.958 as=5.938 pd=28.46 ps=42.69 $ 13 units of the ib diode
XT1n s1n ib t1n vss sky130_fd_pr__nfet_01v8 w=27.3 l=0.35 nf=4 ad=3.958 as=5.938 pd=28.46 ps=42.69 $ 13 units of the ib diode
XE1p t1p on1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ under 30 mV drop at the tail current
XE1n t1n on1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ under 30 mV drop at the tail current

* Degenerate stage 1
XRf1 s1p s1n vss sky130_fd_pr__res_high_po w=1 l=6.43 $ 2.46 kohm, sets the code 15 DC gain
XC01 s1p s1n sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 $ 150 fF, lifts code 0 just above flat
XRd10p s1p r10p vss sky130_fd_pr__res_high_po w=1 l=12.80 $ half of 9.07 kohm, bit 0 conductance
XSr10 r10p codeb0 r10n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ width scales with the leg conductance
XRd10n r10n s1n vss sky130_fd_pr__res_high_po w=1 l=12.80 $ half of 9.07 kohm, bit 0 conductance
XRd11p s1p r11p vss sky130_fd_pr__res_high_po w=1 l=5.82 $ half of 4.54 kohm, bit 1 conductance
XSr11 r11p codeb1 r11n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ width scales with the leg conductance
XRd11n r11n s1n vss sky130_fd_pr__res_high_po w=1 l=5.82 $ half of 4.54 kohm, bit 1 conductance
XRd12p s1p r12p vss sky130_fd_pr__res_high_po w=1 l=2.32 $ half of 2.27 kohm, bit 2 conductance
XSr12 r12p codeb2 r12n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ width scales with the leg conductance
XRd12n r12n s1n vss sky130_fd_pr__res_high_po w=1 l=2.32 $ half of 2.27 kohm, bit 2 conductance
XRd13p s1p r13p vss sky130_fd_pr__res_high_po w=2 l=2.33 $ half of 1.13 kohm, bit 3 conductance
XSr13 r13p codeb3 r13n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ width scales with the leg conductance
XRd13n r13n s1n vss sky130_fd_pr__res_high_po w=2 l=2.33 $ half of 1.13 kohm, bit 3 conductance
XCd10p s1p c10p sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 $ 20 fF to ground, bit 0 weight
XSc10p c10p code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ width scales with the capacitor
XCd10n s1n c10n sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 $ 20 fF to ground, bit 0 weight
XSc10n c10n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ width scales with the capacitor
XCd11p s1p c11p sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47 $ 40 fF to ground, bit 1 weight
XSc11p c11p code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ width scales with the capacitor
XCd11n s1n c11n sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47 $ 40 fF to ground, bit 1 weight
XSc11n c11n code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ width scales with the capacitor
XCd12p s1p c12p sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32 $ 80 fF to ground, bit 2 weight
XSc12p c12p code2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ width scales with the capacitor
XCd12n s1n c12n sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32 $ 80 fF to ground, bit 2 weight
XSc12n c12n code2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ width scales with the capacitor
XCd13p s1p c13p sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94 $ 160 fF to ground, bit 3 weight
XSc13p c13p code3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ width scales with the capacitor
XCd13n s1n c13n sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94 $ 160 fF to ground, bit 3 weight
XSc13n c13n code3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ width scales with the capacitor

* Amplify in stage 2
XM2p outn o1p s2p vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 $ gm/ID about 13 at the tail current
XM2n outp o1n s2n vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 $ gm/ID about 13 at the tail current
XRL2p vdd outp vss sky130_fd_pr__res_high_po w=4 l=7.36 $ 700 ohm, drops about 0.32 V at tt
XRL2n vdd outn vss sky130_fd_pr__res_high_po w=4 l=7.36 $ 700 ohm, drops about 0.32 V at tt

* Sink stage 2 tails
XT2p s2p ib t2p vss sky130_fd_pr__nfet_01v8 w=35.7 l=0.35 nf=4 ad=5.176 as=7.765 pd=36.86 ps=55.29 $ 17 units of the ib diode
XT2n s2n ib t2n vss sky130_fd_pr__nfet_01v8 w=35.7 l=0.35 nf=4 ad=5.176 as=7.765 pd=36.86 ps=55.29 $ 17 units of the ib diode
XE2p t2p en vss vss sky130_fd_pr__nfet_01v8 w=10.3 l=0.15 nf=2 ad=1.494 as=2.987 pd=10.88 ps=21.76 $ under 30 mV drop at the tail current
XE2n t2n en vss vss sky130_fd_pr__nfet_01v8 w=10.3 l=0.15 nf=2 ad=1.494 as=2.987 pd=10.88 ps=21.76 $ under 30 mV drop at the tail current

* Degenerate stage 2
XRf2 s2p s2n vss sky130_fd_pr__res_high_po w=1 l=4.75 $ 1.92 kohm, sets the code 15 DC gain
XC02 s2p s2n sky130_fd_pr__cap_mim_m3_1 w=9.81 l=9.81 $ 192 fF, lifts code 0 just above flat
XRd20p s2p r20p vss sky130_fd_pr__res_high_po w=1 l=9.72 $ half of 7.07 kohm, bit 0 conductance
XSr20 r20p codeb0 r20n vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ width scales with the leg conductance
XRd20n r20n s2n vss sky130_fd_pr__res_high_po w=1 l=9.72 $ half of 7.07 kohm, bit 0 conductance
XRd21p s2p r21p vss sky130_fd_pr__res_high_po w=1 l=4.28 $ half of 3.54 kohm, bit 1 conductance
XSr21 r21p codeb1 r21n vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ width scales with the leg conductance
XRd21n r21n s2n vss sky130_fd_pr__res_high_po w=1 l=4.28 $ half of 3.54 kohm, bit 1 conductance
XRd22p s2p r22p vss sky130_fd_pr__res_high_po w=1 l=1.55 $ half of 1.77 kohm, bit 2 conductance
XSr22 r22p codeb2 r22n vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ width scales with the leg conductance
XRd22n r22n s2n vss sky130_fd_pr__res_high_po w=1 l=1.55 $ half of 1.77 kohm, bit 2 conductance
XRd23p s2p r23p vss sky130_fd_pr__res_high_po w=2 l=1.55 $ half of 884 ohm, bit 3 conductance
XSr23 r23p codeb3 r23n vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38 $ width scales with the leg conductance
XRd23n r23n s2n vss sky130_fd_pr__res_high_po w=2 l=1.55 $ half of 884 ohm, bit 3 conductance
XCd20p s2p c20p sky130_fd_pr__cap_mim_m3_1 w=3.61 l=3.61 $ 26 fF to ground, bit 0 weight
XSc20p c20p code0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ width scales with the capacitor
XCd20n s2n c20n sky130_fd_pr__cap_mim_m3_1 w=3.61 l=3.61 $ 26 fF to ground, bit 0 weight
XSc20n c20n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ width scales with the capacitor
XCd21p s2p c21p sky130_fd_pr__cap_mim_m3_1 w=5.10 l=5.10 $ 52 fF to ground, bit 1 weight
XSc21p c21p code1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ width scales with the capacitor
XCd21n s2n c21n sky130_fd_pr__cap_mim_m3_1 w=5.10 l=5.10 $ 52 fF to ground, bit 1 weight
XSc21n c21n code1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ width scales with the capacitor
XCd22p s2p c22p sky130_fd_pr__cap_mim_m3_1 w=7.21 l=7.21 $ 104 fF to ground, bit 2 weight
XSc22p c22p code2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ width scales with the capacitor
XCd22n s2n c22n sky130_fd_pr__cap_mim_m3_1 w=7.21 l=7.21 $ 104 fF to ground, bit 2 weight
XSc22n c22n code2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ width scales with the capacitor
XCd23p s2p c23p sky130_fd_pr__cap_mim_m3_1 w=10.20 l=10.20 $ 208 fF to ground, bit 3 weight
XSc23p c23p code3 vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ width scales with the capacitor
XCd23n s2n c23n sky130_fd_pr__cap_mim_m3_1 w=10.20 l=10.20 $ 208 fF to ground, bit 3 weight
XSc23n c23n code3 vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ width scales with the capacitor

.ends ctle
