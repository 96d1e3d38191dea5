* Bias current reference

.subckt bias vdd vss en ib_ctle ib_det ib_dac

* set the PTAT core current, delta Vgs of XM1 and XM2 over XRref
* The core stays on in SLEEP. Nothing switches on its nodes, so it is never kicked and needs no
* settling at a wake.
XM1 core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, weak inversion, long against DIBL
XM2 m2_d core_n core_s vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 $ eight units
XM2c core_p vcas m2_d vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, the core sets only 89 mV across XRref, so XM2 must not see vdd

* bias the core cascode from its own resistor
* vcas must not come from the core itself, which would give the core a second, low-current
* operating point.
XRcas vdd vcas vss sky130_fd_pr__res_xhigh_po w=0.35 l=360 $ about 2.2 Mohm, 0.4 uA
XMcas vcas vcas cas_l vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, so vcas moves little with the resistor current
XMcasl cas_l cas_l vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second diode, about 0.9 V in all
XRref core_s vss vss sky130_fd_pr__res_high_po w=0.35 l=24 $ about 23 kohm
XMP1 core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ long for supply rejection, wide for headroom at 1.71 V
XMP2 core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ long for supply rejection, wide for headroom at 1.71 V

* stack two diodes for the cascode line
XMP3 core_c core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ the full core current, three times the gm of one unit for a fast line
XMc1 core_c core_c cas_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ upper diode, wide to leave XMP3 saturated, one unit per XMP3 unit keeps the level
XMc2 cas_m cas_m vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ lower diode, one unit per XMP3 unit

* start the core from its zero state
* XMst2 is half of XM1, so it outsinks the pull-up only once the core carries 20% (ss) to 56% (ff, 0 C and
* high R) of its current. A release sensed on the cascode line came at nanoamps, and the core then took
* up to 20 us to settle. On a 100 ns supply ramp the channel charge of XMst1 holds start below ground, so
* the start pulse begins only once the supply is up.
XMst1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.55 uA
XMst2 start core_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XM1, up to 1.8 uA, holds start near 25 mV
XMst3 core_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only from zero

* sink the DAC reference, PTAT part plus Vgs over XRdac
* ib_dac stays on in SLEEP, so the DAC input diode is never kicked either.
XMdac dac_s core_n vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=4 ad=1.595 as=1.595 pd=12.18 ps=12.18 $ 0.7 of a core unit
XMdacc ib_dac core_c dac_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, holds the drain against the supply
XMdct ib_dac core_c dct_s vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near the density of XMc1, so its source sits about one Vgs up
XRdac dct_s vss vss sky130_fd_pr__res_high_po w=0.35 l=75 $ about 68 kohm, mixes PTAT and CTAT for a low DCO drift

* copy into the output gate line
XMx pc_s core_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter core unit
XMxc pgate core_c pc_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XMxct pgate core_c xct_s vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMdct
XRx xct_s vss vss sky130_fd_pr__res_high_po w=0.35 l=225 $ about 215 kohm, same mix as the DAC reference
XMpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one unit, stays on in SLEEP, short for a fast line

* invert enable
XIen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum static logic
XIen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum static logic

* source the outputs through drain switches
XMo1 o1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=20 $ 20 units of XMpd, 50 uA
XMs1 ib_ctle enb o1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 50 mV at 50 uA
XMo2 o2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=20 $ 20 units of XMpd, 50 uA
XMs2 ib_det enb o2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 50 mV at 50 uA

.ends bias
