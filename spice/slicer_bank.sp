* slicer bank

.subckt slicer_bank vdd vss inp inn ck_d3 ck_d2 ck_d1 ck_d0 ck_e3 ck_e2 ck_e1 ck_e0 trim_d0_5
+ trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2
+ trim_d1_1 trim_d1_0 trim_d2_5 trim_d2_4 trim_d2_3 trim_d2_2 trim_d2_1 trim_d2_0 trim_d3_5
+ trim_d3_4 trim_d3_3 trim_d3_2 trim_d3_1 trim_d3_0 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2
+ trim_e0_1 trim_e0_0 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 trim_e2_5
+ trim_e2_4 trim_e2_3 trim_e2_2 trim_e2_1 trim_e2_0 trim_e3_5 trim_e3_4 trim_e3_3 trim_e3_2
+ trim_e3_1 trim_e3_0 qd3 qd2 qd1 qd0 qe3 qe2 qe1 qe0

* place the data slicers
Xd0 vdd vss inp inn ck_d0 qd0 qbd0 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 slicer
Xd1 vdd vss inp inn ck_d1 qd1 qbd1 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 slicer
Xd2 vdd vss inp inn ck_d2 qd2 qbd2 trim_d2_5 trim_d2_4 trim_d2_3 trim_d2_2 trim_d2_1 trim_d2_0 slicer
Xd3 vdd vss inp inn ck_d3 qd3 qbd3 trim_d3_5 trim_d3_4 trim_d3_3 trim_d3_2 trim_d3_1 trim_d3_0 slicer

* place the edge slicers
Xe0 vdd vss inp inn ck_e0 qe0 qbe0 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 slicer
Xe1 vdd vss inp inn ck_e1 qe1 qbe1 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 slicer
Xe2 vdd vss inp inn ck_e2 qe2 qbe2 trim_e2_5 trim_e2_4 trim_e2_3 trim_e2_2 trim_e2_1 trim_e2_0 slicer
Xe3 vdd vss inp inn ck_e3 qe3 qbe3 trim_e3_5 trim_e3_4 trim_e3_3 trim_e3_2 trim_e3_1 trim_e3_0 slicer

* load the input lines along the bank
Ccw_inp inp vss 18f $ 120 um
Ccw_inn inn vss 18f $ 120 um

* load the clock lines from the bank edge
Ccw_ck_d0 ck_d0 vss 9f $ 60 um
Ccw_ck_d1 ck_d1 vss 9f $ 60 um
Ccw_ck_d2 ck_d2 vss 9f $ 60 um
Ccw_ck_d3 ck_d3 vss 9f $ 60 um
Ccw_ck_e0 ck_e0 vss 9f $ 60 um
Ccw_ck_e1 ck_e1 vss 9f $ 60 um
Ccw_ck_e2 ck_e2 vss 9f $ 60 um
Ccw_ck_e3 ck_e3 vss 9f $ 60 um

* load the decision lines to the retimers
Ccw_qd0 qd0 vss 6f $ 40 um
Ccw_qd1 qd1 vss 6f $ 40 um
Ccw_qd2 qd2 vss 6f $ 40 um
Ccw_qd3 qd3 vss 6f $ 40 um
Ccw_qe0 qe0 vss 6f $ 40 um
Ccw_qe1 qe1 vss 6f $ 40 um
Ccw_qe2 qe2 vss 6f $ 40 um
Ccw_qe3 qe3 vss 6f $ 40 um

.ends slicer_bank
