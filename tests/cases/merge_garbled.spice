.subckt pair outp inp tail vss
X0 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2u5 l=0.15
.ends pair
