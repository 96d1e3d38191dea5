CTLE offset at the slicer inputs with cal low and high

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/slicer_bank.sp

* supplies and tie cells
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Xtie 0 0 vlogic vlogic tie_hi tie_lo sky130_fd_sc_hd__conb_1

* drive the pads from a balanced 50 ohm transmitter
Vtxp txp 0 1.2
Vtxn txn 0 1.2
Rtxp txp rxp 50
Rtxn txn rxn 50
Cpadp rxp 0 200f
Cpadn rxn 0 200f
Xterm rxp rxn vcm 0 rx_term

* drive cal and the code through kit buffers
Vcal cal_in 0 dc 0
Vcode3 code3_in 0 dc 0
Vcode2 code2_in 0 dc 0
Vcode1 code1_in 0 dc 0
Vcode0 code0_in 0 dc 0
Xbuf_cal cal_in 0 0 vlogic vlogic cal sky130_fd_sc_hd__buf_2
Xbuf_code3 code3_in 0 0 vlogic vlogic code3 sky130_fd_sc_hd__buf_2
Xbuf_code2 code2_in 0 0 vlogic vlogic code2 sky130_fd_sc_hd__buf_2
Xbuf_code1 code1_in 0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2
Xbuf_code0 code0_in 0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2

* bias the CTLE and the wake detector
Xbias vdd 0 tie_hi ib_ctle ib_det ib_dac bias
Xdac_diode ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=26 $ the DAC's diode input at band 8

* equalise
Xctle vdd 0 rxp rxn outp outn tie_hi cal code3 code2 code1 code0 ib_ctle ctle

* load with the slicer bank, the wake detector and their wires
Ccw_outp outp 0 22.5f $ 150 um, CTLE to slicer bank and wakedet
Ccw_outn outn 0 22.5f $ 150 um, CTLE to slicer bank and wakedet
Xbank vdd 0 outp outn tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo
+ tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo
+ tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo
+ tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo
+ tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo
+ qd3 qd2 qd1 qd0 qe3 qe2 qe1 qe0 slicer_bank
Xwakedet vdd 0 outp outn tie_lo tie_lo fire ib_det wakedet

.control
* The first stage's offset is the output with cal low less the output with cal high, where only the
* second stage's own offset remains. The offset calibration trims that one with the slicers'.

* code 0
op
let level = v(vdd)
set supply = "$&level"
let level = (v(outp) - v(outn)) * 1e3
set total0 = "$&level"
alter vcal dc = $supply
op
let level = (v(outp) - v(outn)) * 1e3
set second0 = "$&level"

* code 12
alter vcode3 dc = $supply
alter vcode2 dc = $supply
alter vcal dc = 0
op
let level = (v(outp) - v(outn)) * 1e3
set total12 = "$&level"
alter vcal dc = $supply
op
let level = (v(outp) - v(outn)) * 1e3
set second12 = "$&level"

* code 15
alter vcode1 dc = $supply
alter vcode0 dc = $supply
alter vcal dc = 0
op
let level = (v(outp) - v(outn)) * 1e3
set total15 = "$&level"
alter vcal dc = $supply
op
let level = (v(outp) - v(outn)) * 1e3
set second15 = "$&level"

* print magnitudes, then the signs for the statistics
let first_stage_code0_mv = abs($total0 - $second0)
let first_stage_code12_mv = abs($total12 - $second12)
let first_stage_code15_mv = abs($total15 - $second15)
let cal_residual_code0_mv = abs($second0)
let cal_residual_code12_mv = abs($second12)
let cal_residual_code15_mv = abs($second15)
let first_stage_signed_code0_mv = $total0 - $second0
let first_stage_signed_code12_mv = $total12 - $second12
let first_stage_signed_code15_mv = $total15 - $second15
echo "first_stage_code0_mv = $&first_stage_code0_mv"
echo "first_stage_code12_mv = $&first_stage_code12_mv"
echo "first_stage_code15_mv = $&first_stage_code15_mv"
echo "cal_residual_code0_mv = $&cal_residual_code0_mv"
echo "cal_residual_code12_mv = $&cal_residual_code12_mv"
echo "cal_residual_code15_mv = $&cal_residual_code15_mv"
echo "first_stage_signed_code0_mv = $&first_stage_signed_code0_mv"
echo "first_stage_signed_code12_mv = $&first_stage_signed_code12_mv"
echo "first_stage_signed_code15_mv = $&first_stage_signed_code15_mv"
echo "cal_residual_signed_code0_mv = $second0"
echo "cal_residual_signed_code12_mv = $second12"
echo "cal_residual_signed_code15_mv = $second15"
quit
.endc

.end
