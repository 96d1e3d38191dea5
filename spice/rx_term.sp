* Receiver termination

.subckt rx_term rxp rxn vcm vss

* Terminate each side in 50 ohm
* Each head has 23 poly contacts across the 8 um width. The kit model has no head term, so the
* contact resistance (rcp1 a contact, which follows the corner) is added through r.
XRp rxp vcm sky130_fd_pr__res_generic_po w=8 l=6.2 r={2*rcp1/23} $ 37.5 ohm body and 12.6 ohm heads at tt
XRn rxn vcm sky130_fd_pr__res_generic_po w=8 l=6.2 r={2*rcp1/23} $ 37.5 ohm body and 12.6 ohm heads at tt

* Hold the centre tap
XCcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ 2.3 pF at tt, 2.1 pF at ff

.ends rx_term
