* ==============================================================================
* la_term.spice    50 ohm input termination to the centre tap
* ==============================================================================

.subckt la_term inp inn vcm vss

* Terminations
* One res_high_po head alone is near 60 ohm, so each 50 ohm side is two
* 101 ohm units in parallel.
xrp1 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrp2 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrn1 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrn2 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* Centre tap decoupling
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30            $ 1.8 pF
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Estimated wire load, removed once drawn
cwp inp vss 15f
cwn inn vss 15f

.ends
