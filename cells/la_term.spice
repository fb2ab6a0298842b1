* ==============================================================================
* la_term.spice    50 ohm input termination to the centre tap
* ==============================================================================

.subckt la_term inp inn vcm vss

* Terminations
* Six 300 ohm strips a side. At 1.2 Vpp a side carries 0.3 V, 7.3 mA with the
* low resistors at ff_cold, so 212 uA/um of strip width.
xrp1 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrp2 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrp3 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrp4 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrp5 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrp6 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrn1 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrn2 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrn3 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrn4 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrn5 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrn6 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.0

* Centre tap decoupling
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30            $ 1.8 pF
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
