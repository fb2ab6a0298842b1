* ==============================================================================
* la_gain.spice    Active-feedback gain cell
* ==============================================================================

* Topology after Galal and Razavi, "10Gb/s Limiting Amplifier and Laser/Modulator
* Driver in 0.18um CMOS Technology" (ISSCC 2003, paper 10.8, Fig. 10.8.2), with
* neither its inductors nor its negative-capacitance devices.
* Junction estimate on every MOS: ad = as = 0.29 W, pd = ps = 2 (W + 0.29 nf).

.subckt la_gain inp inn outp outn osp osn vbn vbr vdd vss

* Stage A loads
* Four 800 ohm strips a side. A side carries the whole stage A tail and, in x1,
* the whole correction tail, 4.8 mA at ff_hot, so 210 uA/um of strip width.
xrap1 vdd osp  vss sky130_fd_pr__res_high_po w=5.73 l=12.84   $ 200 ohm a side: 0.36 V drop at 1.8 mA, stage A gain 3.8
xrap2 vdd osp  vss sky130_fd_pr__res_high_po w=5.73 l=12.84
xrap3 vdd osp  vss sky130_fd_pr__res_high_po w=5.73 l=12.84
xrap4 vdd osp  vss sky130_fd_pr__res_high_po w=5.73 l=12.84
xran1 vdd osn  vss sky130_fd_pr__res_high_po w=5.73 l=12.84
xran2 vdd osn  vss sky130_fd_pr__res_high_po w=5.73 l=12.84
xran3 vdd osn  vss sky130_fd_pr__res_high_po w=5.73 l=12.84
xran4 vdd osn  vss sky130_fd_pr__res_high_po w=5.73 l=12.84

* Stage B loads
* Two 690 ohm strips a side, 200 uA/um with the whole 2.3 mA tail at ff_hot
xrbp1 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=10.88   $ 345 ohm a side: 0.34 V common-mode drop, 1.4 Vpp limiting, cell gain 15.1 dB at tt for 13.9 dB at ff_hot
xrbp2 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=10.88
xrbn1 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=10.88
xrbn2 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=10.88

* Stage A
* Signal devices use L 0.25 because gm/gds near 17 at L 0.15 costs about a fifth
* of each stage's gain, and with it the loop gain that holds the cell gain over
* corners. The bandwidth has room for the extra capacitance.
xm1 osn  inp  tail_a        vss sky130_fd_pr__nfet_01v8 w=140 l=0.25 nf=20 ad=40.60 as=40.60 pd=291.60 ps=291.60   $ gm/ID 12, 11.7 uA/um, fT 16.8 GHz, gm/gds 43 (nfet tt L 0.25): 20 mS for the input noise
xm2 osp  inn  tail_a        vss sky130_fd_pr__nfet_01v8 w=140 l=0.25 nf=20 ad=40.60 as=40.60 pd=291.60 ps=291.60

* Stage B
xm3 outn osp  tail_b        vss sky130_fd_pr__nfet_01v8 w=96  l=0.25 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28   $ 10.2 uA/um, gm/ID near 13 between the 12 and 14 rows (nfet tt L 0.25)
xm4 outp osn  tail_b        vss sky130_fd_pr__nfet_01v8 w=96  l=0.25 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28

* Feedback pair
* The closed-loop gain tends to the ratio of the stage A and feedback currents at
* equal density, so the feedback tail is 4 units and not the 9 of a 0.9 mA share.
xm5 osp  outp tail_feedback vss sky130_fd_pr__nfet_01v8 w=16  l=0.25 nf=4  ad=4.64  as=4.64  pd=34.32  ps=34.32    $ gm/ID 12, 11.7 uA/um (nfet tt L 0.25), the density of stage A
xm6 osn  outn tail_feedback vss sky130_fd_pr__nfet_01v8 w=16  l=0.25 nf=4  ad=4.64  as=4.64  pd=34.32  ps=34.32

* Tails
* A unit carries about 94 uA at tt rather than the diode's 100 uA, because the
* tails sit near 0.55 V against the diode's 0.85 V.
xm7 tail_a        vbn vss vss sky130_fd_pr__nfet_01v8 w=175 l=0.25 nf=35 ad=50.75 as=50.75 pd=370.30 ps=370.30   $ 35 units, 3.27 mA at tt
xm8 tail_b        vbn vss vss sky130_fd_pr__nfet_01v8 w=105 l=0.25 nf=21 ad=30.45 as=30.45 pd=222.18 ps=222.18   $ 21 units, 1.95 mA at tt
xm9 tail_feedback vbn vss vss sky130_fd_pr__nfet_01v8 w=20  l=0.25 nf=4  ad=5.80  as=5.80  pd=42.32  ps=42.32    $ 4 units, 0.37 mA at tt

* Feedback units of the 2.5 Gb/s setting
* vbr sits at vss with rate low, so these carry nothing in the 1.25 Gb/s setting.
xm10 tail_feedback vbr vss vss sky130_fd_pr__nfet_01v8 w=15  l=0.25 nf=3  ad=4.35  as=4.35  pd=31.74  ps=31.74   $ 3 units on vbr: loop gain up by a third, the macro at 42.6 dB and 1.9 GHz at ss_hot, peaking 0.94 dB at ss_cold where 4 units gave 1.05 dB (schematic)

.ends
