.subckt divider top bottom vss
X0 top bottom vss sky130_fd_pr__res_high_po_5p73 l=2.25
.ends divider
