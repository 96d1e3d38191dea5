CTLE peaking at the top and bottom codes

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Drive the pads from a 50 ohm transmitter
Vtxp txp 0 dc 1.2 ac 0.5
Vtxn txn 0 dc 1.2 ac -0.5
Rtxp txp rxp 50
Rtxn txn rxn 50
Cpadp rxp 0 200f
Cpadn rxn 0 200f
Xterm rxp rxn vcm 0 rx_term

* Supply the blocks
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* Drive the controls through kit buffers
Vcode3 code3_in 0 {vdd}
Vcode2 code2_in 0 {vdd}
Vcode1 code1_in 0 {vdd}
Vcode0 code0_in 0 {vdd}
Xbuf_en high 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbuf_off low 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
Xbuf_code3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xbuf_code2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xbuf_code1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xbuf_code0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* Bias the CTLE and the wake detector
Xbias vdd 0 en ib_ctle ib_det ib_dac bias
Xdac_diode ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=26 $ the DAC's diode input at band 8

* Equalise
Xctle vdd 0 rxp rxn outp outn en off code3 code2 code1 code0 ib_ctle ctle

* Load with the slicer bank, the wake detector and their wires
Ccw_outp outp 0 22.5f $ 150 um, CTLE to slicer bank and wakedet
Ccw_outn outn 0 22.5f $ 150 um, CTLE to slicer bank and wakedet
Xslicer0 vdd 0 outp outn off q0 qb0 off off off off off off slicer
Xslicer1 vdd 0 outp outn off q1 qb1 off off off off off off slicer
Xslicer2 vdd 0 outp outn off q2 qb2 off off off off off off slicer
Xslicer3 vdd 0 outp outn off q3 qb3 off off off off off off slicer
Xslicer4 vdd 0 outp outn off q4 qb4 off off off off off off slicer
Xslicer5 vdd 0 outp outn off q5 qb5 off off off off off off slicer
Xslicer6 vdd 0 outp outn off q6 qb6 off off off off off off slicer
Xslicer7 vdd 0 outp outn off q7 qb7 off off off off off off slicer
Xwakedet vdd 0 outp outn off off fire ib_det wakedet

.control
* Measure code 15
echo "ctle_ac: code 15"
ac dec 20 1e6 1e10
let gain = (v(outp) - v(outn)) / (v(rxp) - v(rxn))
meas ac dc_top find vdb(gain) at=1e6
meas ac hf_top find vdb(gain) at=1e9
let peaking_top_db = hf_top - dc_top
echo "ctle_ac: code 15 gain $&dc_top dB at 1 MHz, $&hf_top dB at 1 GHz"
print peaking_top_db

* Measure code 0
echo "ctle_ac: code 0"
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
ac dec 20 1e6 1e10
let gain = (v(outp) - v(outn)) / (v(rxp) - v(rxn))
meas ac dc_bottom find vdb(gain) at=1e6
meas ac hf_bottom find vdb(gain) at=1e9
let peaking_bottom_db = hf_bottom - dc_bottom
echo "ctle_ac: code 0 gain $&dc_bottom dB at 1 MHz, $&hf_bottom dB at 1 GHz"
print peaking_bottom_db
.endc

.end
