* Bias current reference

.subckt bias vdd vss en ib_ctle ib_det ib_dac

* Invert enable
XIen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the kick capacitor
XIen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the kick capacitor

* Set 25 uA through the reference resistor
* The resistor runs from the supply into a diode, so the branch has one operating point and needs no
* separate start-up circuit. Its current follows vdd - Vgs, and the CTLE loads of the same poly track it.
XMsw top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 20 mV drop at 25 uA
XRref top nref vss sky130_fd_pr__res_high_po w=1 l=120 $ 44 kohm, same poly as the CTLE loads
XMnd nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching to XMnm

* Copy into the PMOS gate line
XMnm pgate nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice XMnd, 50 uA for a fast gate line
XMpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short to keep the gate line light
XMoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sleep clamp, minimum size

* Kick the gate line down when enabled
* enb falls with en and couples about 0.6 V down onto pgate, which the 50 uA of XMnm would
* otherwise slew in 6 ns. The step stays above the settled level at every corner.
XCkick enb pgate sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against about 300 fF of PMOS gates

* Source the outputs
XMo1 ib_ctle pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1 with XMpd, 50 uA
XMo2 ib_det pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1 with XMpd, 50 uA
XMo3 ib_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1 with XMpd, 50 uA

.ends bias
