* ==============================================================================
* la_bias.spice    Mirror bias, power-down and common-mode reference
* ==============================================================================

.subckt la_bias iref pd fast rate vbg vbr vbb vbd vref vcm pdi pdb fasti fastb vdd vss

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------

* pd
xipdn pdb pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipdp pdb pd  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibpn pdi pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibpp pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast
xifn fastb fast  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xifp fastb fast  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibfn fasti fastb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibfp fasti fastb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rate, enabled only while awake
xran1 rateb rate ran  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xran2 ran   pdb  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrap1 rateb rate vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrap2 rateb pdb  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrin  ratei rateb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrip  ratei rateb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------------------

* Series switch, open in power-down, then the diode and its clamp. The switch
* is a full transmission gate, since an NMOS alone is nearly off near 1 V at
* ss_cold.
xsrn iref pdb nref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xsrp iref pdi nref vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=27.16
xdref nref nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ unit diode, 20 uA/um, gm/ID 9.4 (nfet tt L 0.25)
xcref nref pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* PMOS line
* ------------------------------------------------------------------------------

xmpn vbp nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32    $ 2 units, 200 uA
xmpd vbp vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=12 ad=13.05 as=14.5 pd=97.48 ps=104.0   $ 2.2 uA/um, gm/ID 12 to 14 (pfet L 0.25): keeps vbp near 0.5 V at ss_cold, so xmpn stays saturated
xcbp vbp pdb  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* NMOS gate lines
* ------------------------------------------------------------------------------

* One 200 uA diode a line, so that each line settles within about 13 ns

* Gain cells
xpg  ng  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=12 ad=13.05 as=14.5 pd=97.48 ps=104.0
xdg  ng  ng  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xrg  ng  vbg vss sky130_fd_pr__res_high_po w=1.41 l=2.0                                            $ 0.74 kohm: isolates the diode from tail kickback
xcg  vbg pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Feedback units of the 2.5 Gb/s setting
* The switch passes the gain-cell line itself, so the added units run at the
* density of the others. The clamp holds vbr at vss with rate low or asleep.
xsrbn vbg ratei vbr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrbp vbg rateb vbr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrb  vbr rateb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Buffer
xpb  nb  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=12 ad=13.05 as=14.5 pd=97.48 ps=104.0
xdb  nb  nb  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xrb  nb  vbb vss sky130_fd_pr__res_high_po w=1.41 l=2.0
xcb  vbb pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Offset loop
xpd  vbd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=12 ad=13.05 as=14.5 pd=97.48 ps=104.0
xdd  vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcd  vbd pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Offset loop reference
* ------------------------------------------------------------------------------

* Replica of the correction pair's conducting side at full steer
xpr  vref vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.25 nf=6 ad=13.05 as=13.05 pd=93.48 ps=93.48   $ 100 uA at the density of xmpd
xdr  vref vref nr1 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74     $ 6.7 uA/um, the pair's density at 0.6 mA
xrr  nr1  vss  vss sky130_fd_pr__res_high_po w=1.41 l=14.0                                          $ 3.5 kohm: 0.35 V, so the tail stays saturated at full steer
xcr  vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                   $ 0.8 pF against kickback from the pair
xcrp vref pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Termination common mode
* ------------------------------------------------------------------------------

* Replica of a gain-cell load drop. The feed switch opens in power-down, so
* that no current flows from vdd into a DC-coupled driver.
xrv  vdd nv  vss sky130_fd_pr__res_high_po w=1.41 l=16.6                                           $ 4 kohm at 100 uA: vdd - 0.4 V
xnv  nv  nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ unit, 100 uA
xrf  nv  nf  vss sky130_fd_pr__res_high_po w=1.41 l=8.2                                            $ 2 kohm feed
xsv  nf  pdi vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
