* Small netlist for perlim/density.py: a generic strip, a fixed-width strip
* on a continuation line, one level of nesting and a transistor to skip.
.subckt leaf a b vss
xr1 a b vss sky130_fd_pr__res_high_po w=2.85 l=10   $ generic model
xr2 a b vss
+ sky130_fd_pr__res_high_po_5p73 l=4
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt perlim inp inn vcm vss
xleft inp vcm vss leaf
xterm inn vcm vss sky130_fd_pr__res_high_po w=1.41 l=2
.ends
