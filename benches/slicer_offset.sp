Slicer offset before and after the offset calibration

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and tie cells
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Xtie 0 0 vlogic vlogic tie_hi tie_lo sky130_fd_sc_hd__conb_1

* drive the inputs through the CTLE's output resistance
* The CTLE's loads drop about 0.32 V at every corner (1.48, 1.39 and 1.55 V at tt, ss and ff in its operating point),
* so the common mode follows the supply. The control script steps the differential sources.
Vcm cm 0 {vdd - 0.32}
Vdiffp srcp cm dc 0
Vdiffn cm srcn dc 0
XRsrcp srcp inp 0 sky130_fd_pr__res_high_po w=4 l=7.36 $ 700 ohm, the CTLE's second-stage load
XRsrcn srcn inn 0 sky130_fd_pr__res_high_po w=4 l=7.36 $ 700 ohm, the CTLE's second-stage load
Ccw_inp inp 0 18f $ 120 um, input line along the bank
Ccw_inn inn 0 18f $ 120 um, input line along the bank

* clock at 500 MHz through a kit clock buffer
Vclk clk_in 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Xclk clk_in 0 0 vlogic vlogic clk sky130_fd_sc_hd__clkbuf_4
Ccw_clk clk 0 9f $ 60 um from the bank edge

* drive the trim through kit buffers
* Keep every device ahead of the slicer as it is. The mismatch draws follow the order of the netlist,
* so a change here gives the slicer other samples.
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
* copied too. The other 220 devices of a whole retimer are static. They more than doubled
* the CPU time, and leaving them out moved the raw offsets of the 36 mismatch samples by less than 1 uV
* (retimer without keepers).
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

* mark the step of the sequence for the measurement
* Vphase drives nothing. Its level is the number of the step that the control script is in.
Vphase phase 0 dc 0
Rphase phase 0 1meg

.control
save v(clk) v(inp) v(inn) v(q) v(vdd) v(phase) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* Trapezoidal integration at the default tolerance gave the slicer a false memory of more than 10 mV
* after a large decision, so the run uses Gear integration. Against reltol 1e-4 the thresholds at 3e-4
* moved by at most 0.4 mV.
option method=gear reltol=3e-4 klu

* The script runs one transient and pauses it 100 ps after each falling clock edge, while the slicer precharges.
* At each pause it reads the decision of the last rising edge (held on q) and sets the input and the trim for
* the next one, so the slicer sees one continuous history, as in the receiver.
* Steps: 0 the calibration's trim search at zero input, 1 and 2 a search and a ramp at trim 0,
* 3 and 4 a search and a ramp at the chosen trim, 5 done.

* settings of the sequence
let period = 2n
let decisions = 4
let beyond = 4
let raw_first = 64m
let raw_last = 0.5m
let trim_first = 32m
let trim_last = 0.25m
let cycle_limit = 480

* state of the sequence
let step = 0
let trim = 0
let chosen = 0
let counted = -1
let ones = 0
let first_sign = 0
let direction = 0
let input = 0
let increment = 0
let last_increment = 0
let leg = 0
let run = 0
let cycle = 0
let pause = 2.1n

stop when time = 2.1n
tran 5p 1u 0 50p

while step lt 5
  let cycle = cycle + 1
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let decision = v(q)[last] gt 0.5 * supply
  let next_trim = trim

  * search the trim at zero input
  if step eq 0
    if counted ge 0
      let ones = ones + decision
    end
    let counted = counted + 1
    if counted eq decisions
      let sign = (2 * ones gt decisions) - (2 * ones lt decisions)
      if trim eq 0
        let first_sign = sign
        let direction = -sign
        if sign eq 0
          let step = 1
        else
          let next_trim = direction
        end
      else
        if sign ne first_sign
          let step = 1
        else
          if abs(trim) ge 31
            let step = 1
          else
            let next_trim = trim + direction
          end
        end
      end
      if step eq 1
        let chosen = trim
        let next_trim = 0
        let input = 0
        let increment = raw_first
        let last_increment = raw_last
        echo "slicer_offset: calibration chose trim $&chosen after $&cycle cycles"
      end
      let counted = 0
      let ones = 0
    end
  else
    * search for the threshold by halving steps
    if (step eq 1) or (step eq 3)
      if decision eq 1
        let input = input - increment
      else
        let input = input + increment
      end
      if increment le last_increment
        let step = step + 1
        let leg = 0
        let run = 0
      end
      let increment = increment / 2
    else
      * ramp down past the threshold, up past it and down again
      if leg eq 1
        let run = (run + 1) * decision
      else
        let run = (run + 1) * (1 - decision)
      end
      if run ge beyond
        let leg = leg + 1
        let run = 0
      end
      if leg eq 1
        let input = input + last_increment
      else
        let input = input - last_increment
      end
      if leg eq 3
        let step = step + 1
        if step eq 3
          let next_trim = chosen
          let input = 0
          let increment = trim_first
          let last_increment = trim_last
        end
        echo "slicer_offset: step $&step after $&cycle cycles"
      end
    end
  end

  * apply the trim, sign and magnitude
  if next_trim ne trim
    let trim = next_trim
    let magnitude = abs(trim)
    let level = (trim lt 0) * supply
    alter vt5 dc = $&level
    let bit = floor(magnitude / 16)
    let magnitude = magnitude - 16 * bit
    let level = bit * supply
    alter vt4 dc = $&level
    let bit = floor(magnitude / 8)
    let magnitude = magnitude - 8 * bit
    let level = bit * supply
    alter vt3 dc = $&level
    let bit = floor(magnitude / 4)
    let magnitude = magnitude - 4 * bit
    let level = bit * supply
    alter vt2 dc = $&level
    let bit = floor(magnitude / 2)
    let magnitude = magnitude - 2 * bit
    let level = bit * supply
    alter vt1 dc = $&level
    let level = magnitude * supply
    alter vt0 dc = $&level
  end

  * apply the input and the step marker
  let half_input = input / 2
  alter vdiffp dc = $&half_input
  alter vdiffn dc = $&half_input
  alter vphase dc = $&step

  if cycle ge cycle_limit
    echo "slicer_offset: sequence not finished after $&cycle cycles"
    let step = 6
  end
  if step lt 5
    let pause = pause + period
    delete all
    stop when time = $&pause
    resume
  end
end

wrdata offset.txt v(clk) v(inp,inn) v(q) v(phase) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
echo "slicer_offset: $&cycle cycles simulated"
quit
.endc

.end
