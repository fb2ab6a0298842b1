* ==============================================================================
* la_buf.spice    CML output buffer with 50 ohm loads
* ==============================================================================

.subckt la_buf inp inn outp outn vbn vdd vss

* Loads
* Two 101 ohm units a side give 50 ohm; with the 100 ohm differential load the
* swing is 2 x 12 mA x 25 ohm = 600 mVpp.
xrp1 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrp2 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrn1 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrn2 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* Input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=139.0 ps=144.8   $ 50 uA/um at balance, gm/ID 7 (nfet tt L 0.15), switches fully on 0.4 V
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=139.0 ps=144.8

* Tail
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.25 nf=120 ad=87.0 as=88.45 pd=669.6 ps=675.4     $ 120 units, 12 mA

* Estimated wire load, removed once drawn
cwp outp vss 30f
cwn outn vss 30f
cwt tail vss 20f

.ends
