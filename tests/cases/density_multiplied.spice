* A strip multiplied by m, which perlim/density.py must refuse.
.subckt perlim inp inn vcm vss
xterm inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2 m=2
.ends
