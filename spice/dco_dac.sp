* DCO current DAC, band and fine code

.subckt dco_dac vdd vss en band3 band2 band1 band0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ib iout

* take the reference into the diode, sized by band
* The diode and everything on ib stay on in SLEEP (ib comes from the bias core), so the line is
* settled before en rises. Each diode unit has the cascode and switch of an output unit, so both
* see the same drain voltage whatever vcp does, and one output unit carries ib / (25 - band).
* The switch sits above the cascode. An off unit then rests with both its nodes at vdd and moves
* only about 0.2 V when it turns on, which pulls vcp down, the direction XMvcp restores fast.
XMUd0 ud0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 $ short for a fast gate line
XMCd0 cd0 vcp ud0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 $ cascode, matches the outputs
XMSd0 ib vss cd0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 $ always on, matches the output switches
XMUd1 ud1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ band0 low adds one unit
XMCd1 cd1 vcp ud1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, one per unit
XMSd1 ib band0 cd1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per unit, equal drop
XMUd2 ud2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ band1 low adds two units
XMCd2 cd2 vcp ud2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ cascode, one per unit
XMSd2 ib band1 cd2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ one switch per unit, equal drop
XMUd3 ud3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ band2 low adds four units
XMCd3 cd3 vcp ud3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ cascode, one per unit
XMSd3 ib band2 cd3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ one switch per unit, equal drop
XMUd4 ud4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ band3 low adds eight units
XMCd4 cd4 vcp ud4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ cascode, one per unit
XMSd4 ib band3 cd4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ one switch per unit, equal drop
Ccw_ib ib vss 12f $ 80 um, along the output array

* cancel the kick on ib at en
* When the outputs switch on, their drains fall by about 0.3 V and pull ib down by about 20 mV through the gate
* overlap of 300 units. The same charge is put back from en through XCkick, so the diode line starts near its value
* and does not hold the outputs high for several time constants.
XCkick ib en sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ about 4 fF, sized on the wake at tt and ss

* bias the output cascodes
XMvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 1.3 V below vdd, leaves 0.3 V on the output units
XMvcps vcp vcnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ three units of XMvcnl, which carry one source unit's share in SLEEP, a current that does not follow vdd
* leak vcp to ground through two diodes
* The pair passes almost nothing at the working vcp but enough near vdd to leave the state where
* vcp, the feed and xl carry no current.
XMvcpl1 vcp vcp vcpl vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak
XMvcpl2 vcpl vcpl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak

* stiffen vcp while enabled
* The cascodes pull vcp down by about 0.2 V when the outputs turn on. XMvcpa and XRvcpa hold it
* with 80 uA while en is high, so it settles within a few ns. Their level only has to be close to the
* SLEEP level, because the diode has the same cascodes as the outputs.
XMvcpa vcpa vcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ sets vcp near its SLEEP level at 80 uA
XMvcpw vcp en_b vcpa vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ closes the diode while en is high
XRvcpa vcp vcpr vss sky130_fd_pr__res_high_po w=1 l=21 $ about 7 kohm, 80 uA
XMvcpe vcpr en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small drop

* invert enable
XMIen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XMIen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* bias the lower cascodes
* Only XMvcn stays on in SLEEP. While en is high XMvcna adds twice its current into diodes three times
* as wide, so the active level is that of the eight-unit branch and the line settles about twice as
* fast. vcn rests about 0.1 V lower in SLEEP and rises at en.
XMvcn vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ eight units, the SLEEP current
XMvcna vcna ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ sixteen units while en is high, three times the gm
XMvcnw vcn en_b vcna vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, its drop only trims the drain of XMvcna
XMvcnd vcn vcn vcnm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 $ upper diode, one unit per source unit
XMvcnl vcnm vcnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24 $ weak inversion, about 1.25 V in all, one unit per source unit

* drive the output switches, a NAND of en and the code term each
XMb_p swbase en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XMb_n swbase en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* segment 1, code9 or code8 or code7
XM1_pe sw1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM1_p9 s1a code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM1_p8 s1b code8 s1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM1_p7 sw1 code7 s1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM1_ne sw1 en n1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM1_n9 n1a code9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM1_n8 n1a code8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM1_n7 n1a code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* segment 2, code9 or code8
XM2_pe sw2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM2_p9 s2a code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM2_p8 sw2 code8 s2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM2_ne sw2 en n2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM2_n9 n2a code9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM2_n8 n2a code8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* segment 3, code9 or both code8 and code7
XM3_pe sw3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM3_p9 s3a code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM3_p8 sw3 code8 s3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM3_p7 sw3 code7 s3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM3_ne sw3 en n3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM3_n9 n3a code9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM3_n8 n3a code8 n3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM3_n7 n3b code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* segment 4, code9
XM4_pe sw4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM4_p9 sw4 code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM4_ne sw4 en n4a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM4_n9 n4a code9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* segment 5, code9 and either code8 or code7
XM5_pe sw5 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM5_p9 sw5 code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM5_p8 s5a code8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM5_p7 sw5 code7 s5a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM5_ne sw5 en n5a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM5_n9 n5a code9 n5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM5_n8 n5b code8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM5_n7 n5b code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* segment 6, code9 and code8
XM6_pe sw6 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM6_p9 sw6 code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM6_p8 sw6 code8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM6_ne sw6 en n6a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM6_n9 n6a code9 n6b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM6_n8 n6b code8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* segment 7, code9 and code8 and code7
XM7_pe sw7 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM7_p9 sw7 code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM7_p8 sw7 code8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM7_p7 sw7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM7_ne sw7 en n7a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM7_n9 n7a code9 n7b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM7_n8 n7b code8 n7c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM7_n7 n7c code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* binary cells, code6 and code5
XM8_pe sw8 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM8_p6 sw8 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM8_ne sw8 en n8a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM8_n6 n8a code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM9_pe sw9 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM9_p5 sw9 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM9_ne sw9 en n9a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XM9_n5 n9a code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* source the output, 3 units = 32 codes
XMUbase ubase ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=252 $ code 0 at 84% of the band centre
XMCbase cbase vcp ubase vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=252 $ cascode, one per unit
XMSbase iout swbase cbase vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=252 $ one switch per unit, equal drop
XMU1 u1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ 128 codes
XMC1 c1 vcp u1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ cascode, one per unit
XMS1 iout sw1 c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ one switch per unit, equal drop
XMU2 u2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ 128 codes
XMC2 c2 vcp u2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ cascode, one per unit
XMS2 iout sw2 c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ one switch per unit, equal drop
XMU3 u3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ 128 codes
XMC3 c3 vcp u3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ cascode, one per unit
XMS3 iout sw3 c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ one switch per unit, equal drop
XMU4 u4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ 128 codes
XMC4 c4 vcp u4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ cascode, one per unit
XMS4 iout sw4 c4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ one switch per unit, equal drop
XMU5 u5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ 128 codes
XMC5 c5 vcp u5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ cascode, one per unit
XMS5 iout sw5 c5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ one switch per unit, equal drop
XMU6 u6 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ 128 codes
XMC6 c6 vcp u6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ cascode, one per unit
XMS6 iout sw6 c6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ one switch per unit, equal drop
XMU7 u7 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ 128 codes
XMC7 c7 vcp u7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ cascode, one per unit
XMS7 iout sw7 c7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 $ one switch per unit, equal drop
XMU8 u8 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ 64 codes
XMC8 c8 vcp u8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ cascode, one per unit
XMS8 iout sw8 c8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ one switch per unit, equal drop
XMU9 u9 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ 32 codes
XMC9 c9 vcp u9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ cascode, one per unit
XMS9 iout sw9 c9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ one switch per unit, equal drop

* feed the lower reference, 64 codes, always on
XMUf uf ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ 64 codes
XMCf cf vcp uf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ cascode, matches the outputs
XMSf cfx vss cf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ always on, matches the output switches
XMfx xl vcp cfx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ second cascode, holds the switch drain near iout so the feed matches the outputs

* take the lower reference into a diode
* The diode has no cascode. One gated from vcn sat in triode, because xl lies far below vcn less a
* threshold, and its 62 gates coupled vcn into xl and set an 8 ns tail on both lines at a wake.
XMld xl xl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=62 $ 62 units for 64 codes, which centres the carry steps at every corner

* set the lower cascode gates, vcn while the bit is low
XMGp0 g0 code0 vcn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS pass, an NMOS had only 0.55 V of drive at vcn
XMGn0 g0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XMGp1 g1 code1 vcn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS pass, an NMOS had only 0.55 V of drive at vcn
XMGn1 g1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XMGp2 g2 code2 vcn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS pass, an NMOS had only 0.55 V of drive at vcn
XMGn2 g2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XMGp3 g3 code3 vcn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS pass, an NMOS had only 0.55 V of drive at vcn
XMGn3 g3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic
XMGp4 g4 code4 vcn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS pass, an NMOS had only 0.55 V of drive at vcn
XMGn4 g4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* subtract a lower cell from the base cells while its bit is low
* The cells draw from ubase rather than iout. ubase moves by only 0.25 V at a wake, and the cells
* keep running in SLEEP on their few nA, so the lower reference is not kicked.
XMQ0 q0 xl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 code
XMK0 ubase g0 q0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch and cascode
XMQ1 q1 xl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 codes
XMK1 ubase g1 q1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ switch and cascode
XMQ2 q2 xl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ 4 codes
XMK2 ubase g2 q2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ switch and cascode
XMQ3 q3 xl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ 8 codes
XMK3 ubase g3 q3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ switch and cascode
XMQ4 q4 xl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ 16 codes
XMK4 ubase g4 q4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ switch and cascode

.ends dco_dac
