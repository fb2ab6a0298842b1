* Three fingers of one device, the middle one mirrored, a resistor, a
* capacitor and a finger of another gate
.subckt pair inp inn outp tail vbn vdd vss
X0 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15
X1 tail inp outp vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=0.5 ps=3 w=2 l=0.15
X2 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15
X3 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=4 l=0.5
X4 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.25
C0 outp vss 1.5e-15
.ends pair
