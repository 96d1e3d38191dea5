* RUDI receiver, analog top
.subckt rudi_rx rxp rxn vss vdd_bias vdd_ctle vdd_det vdd_dco vdd_clk vdd_slc vdd_ret en_bias
+ en_ctle en_clk arm force cal ctle_code3 ctle_code2 ctle_code1 ctle_code0 dco_band3 dco_band2
+ dco_band1 dco_band0 dco_code9 dco_code8 dco_code7 dco_code6 dco_code5 dco_code4 dco_code3
+ dco_code2 dco_code1 dco_code0 sd_code6 sd_code5 sd_code4 sd_code3 sd_code2 sd_code1 sd_code0
+ trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 trim_d1_5 trim_d1_4 trim_d1_3
+ trim_d1_2 trim_d1_1 trim_d1_0 trim_d2_5 trim_d2_4 trim_d2_3 trim_d2_2 trim_d2_1 trim_d2_0
+ trim_d3_5 trim_d3_4 trim_d3_3 trim_d3_2 trim_d3_1 trim_d3_0 trim_e0_5 trim_e0_4 trim_e0_3
+ trim_e0_2 trim_e0_1 trim_e0_0 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ trim_e2_5 trim_e2_4 trim_e2_3 trim_e2_2 trim_e2_1 trim_e2_0 trim_e3_5 trim_e3_4 trim_e3_3
+ trim_e3_2 trim_e3_1 trim_e3_0 dat7 dat6 dat5 dat4 dat3 dat2 dat1 dat0 edg7 edg6 edg5 edg4 edg3
+ edg2 edg1 edg0 clk_div fire

* termination and bias
Xterm rxp rxn vcm vss rx_term
Xbias vdd_bias vss en_bias ib_ctle ib_det ib_dac bias

* equaliser
Xctle vdd_ctle vss rxp rxn ctlep ctlen en_ctle cal ctle_code3 ctle_code2 ctle_code1 ctle_code0
+ ib_ctle ctle

* start path
Xdet vdd_det vss ctlep ctlen arm force fire ib_det wakedet
Xsd vdd_det vss fire start sd_code6 sd_code5 sd_code4 sd_code3 sd_code2 sd_code1 sd_code0 en_clk
+ start_delay

* oscillator, the DAC enabled with the bias so iout is settled before start
Xdac vdd_dco vss en_bias dco_band3 dco_band2 dco_band1 dco_band0 dco_code9 dco_code8 dco_code7
+ dco_code6 dco_code5 dco_code4 dco_code3 dco_code2 dco_code1 dco_code0 ib_dac iout dco_dac
Xring vdd_dco vss en_clk iout start p7 p6 p5 p4 p3 p2 p1 p0 dco_ring

* clock distribution
Xclk vdd_clk vss p7 p6 p5 p4 p3 p2 p1 p0 en_clk ck_d3 ck_d2 ck_d1 ck_d0 ck_e3 ck_e2 ck_e1 ck_e0
+ ck_ret1 ck_ret0 clk_div clkbuf

* slicers
Xslc vdd_slc vss ctlep ctlen ck_d3 ck_d2 ck_d1 ck_d0 ck_e3 ck_e2 ck_e1 ck_e0 trim_d0_5 trim_d0_4
+ trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1
+ trim_d1_0 trim_d2_5 trim_d2_4 trim_d2_3 trim_d2_2 trim_d2_1 trim_d2_0 trim_d3_5 trim_d3_4
+ trim_d3_3 trim_d3_2 trim_d3_1 trim_d3_0 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1
+ trim_e0_0 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 trim_e2_5 trim_e2_4
+ trim_e2_3 trim_e2_2 trim_e2_1 trim_e2_0 trim_e3_5 trim_e3_4 trim_e3_3 trim_e3_2 trim_e3_1
+ trim_e3_0 qd3 qd2 qd1 qd0 qe3 qe2 qe1 qe0 slicer_bank

* retimers, data and edges
Xretd vdd_ret vss qd3 qd2 qd1 qd0 ck_ret1 ck_ret0 clk_div dat7 dat6 dat5 dat4 dat3 dat2 dat1 dat0
+ retimer
Xrete vdd_ret vss qe3 qe2 qe1 qe0 ck_ret1 ck_ret0 clk_div edg7 edg6 edg5 edg4 edg3 edg2 edg1 edg0
+ retimer

* estimated wires, 0.15 fF/um
Ccw_ctlep ctlep vss 22.5f $ 150 um, CTLE to slicer bank and wakedet
Ccw_ctlen ctlen vss 22.5f $ 150 um, CTLE to slicer bank and wakedet
Ccw_fire fire vss 9f $ 60 um, wakedet to start_delay
Ccw_start start vss 15f $ 100 um, start_delay to ring
Ccw_iout iout vss 6f $ 40 um, DAC to ring
Ccw_p7 p7 vss 9f $ 60 um, ring to clkbuf
Ccw_p6 p6 vss 9f $ 60 um, ring to clkbuf
Ccw_p5 p5 vss 9f $ 60 um, ring to clkbuf
Ccw_p4 p4 vss 9f $ 60 um, ring to clkbuf
Ccw_p3 p3 vss 9f $ 60 um, ring to clkbuf
Ccw_p2 p2 vss 9f $ 60 um, ring to clkbuf
Ccw_p1 p1 vss 9f $ 60 um, ring to clkbuf
Ccw_p0 p0 vss 9f $ 60 um, ring to clkbuf
Ccw_ck_d3 ck_d3 vss 18f $ 120 um, clkbuf to slicer bank
Ccw_ck_d2 ck_d2 vss 18f $ 120 um, clkbuf to slicer bank
Ccw_ck_d1 ck_d1 vss 18f $ 120 um, clkbuf to slicer bank
Ccw_ck_d0 ck_d0 vss 18f $ 120 um, clkbuf to slicer bank
Ccw_ck_e3 ck_e3 vss 18f $ 120 um, clkbuf to slicer bank
Ccw_ck_e2 ck_e2 vss 18f $ 120 um, clkbuf to slicer bank
Ccw_ck_e1 ck_e1 vss 18f $ 120 um, clkbuf to slicer bank
Ccw_ck_e0 ck_e0 vss 18f $ 120 um, clkbuf to slicer bank
Ccw_ck_ret1 ck_ret1 vss 30f $ 200 um, clkbuf to both retimers
Ccw_ck_ret0 ck_ret0 vss 30f $ 200 um, clkbuf to both retimers
Ccw_clk_div clk_div vss 30f $ 200 um, clkbuf to both retimers
Ccw_qd3 qd3 vss 12f $ 80 um, slicer to data retimer
Ccw_qd2 qd2 vss 12f $ 80 um, slicer to data retimer
Ccw_qd1 qd1 vss 12f $ 80 um, slicer to data retimer
Ccw_qd0 qd0 vss 12f $ 80 um, slicer to data retimer
Ccw_qe3 qe3 vss 12f $ 80 um, slicer to edge retimer
Ccw_qe2 qe2 vss 12f $ 80 um, slicer to edge retimer
Ccw_qe1 qe1 vss 12f $ 80 um, slicer to edge retimer
Ccw_qe0 qe0 vss 12f $ 80 um, slicer to edge retimer
.ends rudi_rx
