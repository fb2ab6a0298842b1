* ==============================================================================
* la_buf.spice    CML output buffer with 50 ohm loads
* ==============================================================================

.subckt la_buf inp inn outp outn vbn vdd vss

* Loads
* Two 101 ohm units a side give 50 ohm. With the 100 ohm differential load the
* swing is 2 x 12.5 mA x 25 ohm, near 620 mVpp.
xrp1 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrp2 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrn1 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrn2 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* Input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29.0 as=30.45 pd=223.2 ps=229.0   $ 31 uA/um at balance, gm/ID near 9 (nfet tt L 0.15): wide for Vgs, so the tail keeps 0.4 V at ss_cold
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29.0 as=30.45 pd=223.2 ps=229.0

* Tail
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=700 l=0.25 nf=140 ad=101.5 as=102.95 pd=781.2 ps=787.0     $ 140 units: about 12.5 mA at tt, because the tail sits 0.3 V below the diode

* Estimated wire load, removed once drawn
cwp outp vss 30f
cwn outn vss 30f
cwt tail vss 20f

.ends
