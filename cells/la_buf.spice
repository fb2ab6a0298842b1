* ==============================================================================
* la_buf.spice    CML output buffer with 50 ohm loads
* ==============================================================================

.subckt la_buf inp inn outp outn vbn vdd vss

* Loads
* Twelve 600 ohm strips a side give 50 ohm. With the 100 ohm differential load
* the swing is 2 x 12.5 mA x 25 ohm, near 620 mVpp. A side must carry the whole
* tail, 15.8 mA at ff_hot, so the strips are sized for 230 uA/um at that current.
xrp1  vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrp2  vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrp3  vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrp4  vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrp5  vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrp6  vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrp7  vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrp8  vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrp9  vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrp10 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrp11 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrp12 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrn1  vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrn2  vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrn3  vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrn4  vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrn5  vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrn6  vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrn7  vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrn8  vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrn9  vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrn10 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrn11 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=9.29
xrn12 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=9.29

* Input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=260 l=0.15 nf=52 ad=37.7 as=39.15 pd=288.0 ps=293.8   $ 24 uA/um at balance, gm/ID near 10 (nfet tt L 0.15): 40.2 dB at ss with low resistors at 85 C, and an input light enough, with its drawn wiring, for x3 to recover from overload within a 400 ps bit
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=260 l=0.15 nf=52 ad=37.7 as=39.15 pd=288.0 ps=293.8

* Tail
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=700 l=0.25 nf=140 ad=101.5 as=102.95 pd=781.2 ps=787.0     $ 140 units: about 12.5 mA at tt, because the tail sits 0.3 V below the diode

.ends
