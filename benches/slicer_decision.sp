Slicer decision time

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and tie cells
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Xtie 0 0 vlogic vlogic tie_hi tie_lo sky130_fd_sc_hd__conb_1

* drive the inputs through the CTLE's output resistance
* The CTLE's loads drop about 0.32 V at every corner (1.48, 1.39 and 1.55 V at tt, ss and ff in its operating point),
* so the common mode follows the supply. The control script moves it to 1.3 and 1.6 V for two more runs.
Vcm cm 0 {vdd - 0.32}

* step the input 100 ps after each falling clock edge
* The inputs are +30, +30, -1, +1, -1, -30, +1, +30, -1 and +1 mV at the rising edges from 1 ns on, so q reverses
* for 1 mV after 1 mV and after 30 mV of the other sign, in both directions.
Vdiffp srcp cm pwl(
+ 0 15m 2.1n 15m 2.15n 15m 4.1n 15m 4.15n -0.5m 6.1n -0.5m 6.15n 0.5m 8.1n 0.5m 8.15n -0.5m
+ 10.1n -0.5m 10.15n -15m 12.1n -15m 12.15n 0.5m 14.1n 0.5m 14.15n 15m 16.1n 15m 16.15n -0.5m
+ 18.1n -0.5m 18.15n 0.5m)
Vdiffn cm srcn pwl(
+ 0 15m 2.1n 15m 2.15n 15m 4.1n 15m 4.15n -0.5m 6.1n -0.5m 6.15n 0.5m 8.1n 0.5m 8.15n -0.5m
+ 10.1n -0.5m 10.15n -15m 12.1n -15m 12.15n 0.5m 14.1n 0.5m 14.15n 15m 16.1n 15m 16.15n -0.5m
+ 18.1n -0.5m 18.15n 0.5m)
XRsrcp srcp inp 0 sky130_fd_pr__res_high_po w=4 l=7.36 $ 700 ohm, the CTLE's second-stage load
XRsrcn srcn inn 0 sky130_fd_pr__res_high_po w=4 l=7.36 $ 700 ohm, the CTLE's second-stage load
Ccw_inp inp 0 18f $ 120 um, input line along the bank
Ccw_inn inn 0 18f $ 120 um, input line along the bank

* clock at 500 MHz through a kit clock buffer
Vclk clk_in 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Xclk clk_in 0 0 vlogic vlogic clk sky130_fd_sc_hd__clkbuf_4
Ccw_clk clk 0 9f $ 60 um from the bank edge

* drive the trim through kit buffers
Vt5 t5_in 0 dc 0
Vt4 t4_in 0 dc 0
Vt3 t3_in 0 dc 0
Vt2 t2_in 0 dc 0
Vt1 t1_in 0 dc 0
Vt0 t0_in 0 dc 0
Xt5 t5_in 0 0 vlogic vlogic trim5 sky130_fd_sc_hd__buf_2
Xt4 t4_in 0 0 vlogic vlogic trim4 sky130_fd_sc_hd__buf_2
Xt3 t3_in 0 0 vlogic vlogic trim3 sky130_fd_sc_hd__buf_2
Xt2 t2_in 0 0 vlogic vlogic trim2 sky130_fd_sc_hd__buf_2
Xt1 t1_in 0 0 vlogic vlogic trim1 sky130_fd_sc_hd__buf_2
Xt0 t0_in 0 0 vlogic vlogic trim0 sky130_fd_sc_hd__buf_2

* slicer under test
Xslicer vdd 0 inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 slicer
Ccw_q q 0 6f $ 40 um to the retimer

* load q with the retimer input
* With the retimer clocks held low, q drives only the open master pass gate of flip-flop a0 and its inverter,
* whose output ends at the closed slave pass gate and the keeper's inverter. Those devices and the ck_ret0 buffer that holds their gates
* are copied from the retimer cell. The master's keeper, whose pass gate is closed, is
* copied too. The other 220 devices of a whole retimer are static and more than doubled
* the CPU time.
Xck0an c0b tie_lo 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as Xck0an in the retimer
Xck0ap c0b tie_lo vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as Xck0ap in the retimer
Xck0bn c0 c0b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xck0bn in the retimer
Xck0bp c0 c0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xck0bp in the retimer
Xa0_mtn q c0b a0_m1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xa0_mtn in the retimer
Xa0_mtp q c0 a0_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xa0_mtp in the retimer
Xa0_min a0_m2 a0_m1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xa0_min in the retimer
Xa0_mip a0_m2 a0_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xa0_mip in the retimer
Xa0_kin a0_m3 a0_m2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xa0_kin in the retimer
Xa0_kip a0_m3 a0_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xa0_kip in the retimer
Xa0_ktn a0_m3 c0 a0_m1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xa0_ktn in the retimer
Xa0_ktp a0_m3 c0b a0_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xa0_ktp in the retimer
Xa0_stn a0_m2 c0 a0_s1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xa0_stn in the retimer
Xa0_stp a0_m2 c0b a0_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xa0_stp in the retimer
Xa0_qin a0q a0_s1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xa0_qin in the retimer
Xa0_qip a0q a0_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xa0_qip in the retimer

.control
save v(clk) v(inp) v(inn) v(q) v(xslicer.outp) v(xslicer.outn)
option method=gear reltol=3e-4 klu

* Steps of up to 50 ps, as in the offset decks, made the 1 mV decisions at ss about 25 ps early.
* At 5 ps the times agree with 2 ps within 1 ps.
tran 5p 21n 0 5p
wrdata decision_nominal.txt v(clk) v(inp,inn) v(q) v(xslicer.outp) v(xslicer.outn)
echo "slicer_decision: common mode vdd - 0.32 V done"

* run again at the ends of the common-mode range
alter vcm dc = 1.3
tran 5p 21n 0 5p
wrdata decision_low.txt v(clk) v(inp,inn) v(q) v(xslicer.outp) v(xslicer.outn)
echo "slicer_decision: common mode 1.3 V done"
alter vcm dc = 1.6
tran 5p 21n 0 5p
wrdata decision_high.txt v(clk) v(inp,inn) v(q) v(xslicer.outp) v(xslicer.outn)
echo "slicer_decision: common mode 1.6 V done"
quit
.endc

.end
