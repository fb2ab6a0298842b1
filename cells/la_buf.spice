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
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58.0 as=59.45 pd=443.2 ps=449.0   $ 16 uA/um at balance, gm/ID near 12 (nfet tt L 0.15): gain for 40 dB at ss with low resistors at 85 C
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58.0 as=59.45 pd=443.2 ps=449.0

* Tail
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=700 l=0.25 nf=140 ad=101.5 as=102.95 pd=781.2 ps=787.0     $ 140 units: about 12.5 mA at tt, because the tail sits 0.3 V below the diode

* Estimated wire load, removed once drawn
cwp outp vss 30f
cwn outn vss 30f
cwt tail vss 20f

.ends
