* Extraction of a made-up block, in the form Magic writes
.subckt blk a b vss
X0 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 a b 2.0e-15
C1 a vss 3.5e-15
C2 b vss 1.0e-15
C3 a inner 0.5f
.ends
