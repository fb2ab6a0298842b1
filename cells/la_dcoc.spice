* ==============================================================================
* la_dcoc.spice    Integrating offset-cancellation loop
* ==============================================================================

* Junction estimate on every MOS: ad = as = 0.29 W, pd = ps = 2 (W + 0.29 nf).

.subckt la_dcoc inp inn osp osn vbn vref pd pdb fast fastb vdd vss

* ------------------------------------------------------------------------------
* Pre-filter
* ------------------------------------------------------------------------------

* Divider to 0.675 of the x3 level, tapped 0.1 V higher for the cascodes. The
* switches open it at the top in power-down, so that the sense nodes fall to
* vss and the OTAs put no current into the integrator.
xsp  feed_p  pd      inp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32     $ 0.3 kohm at ss_cold, under 0.01 % of mismatch
xsn  feed_n  pd      inn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xr1p feed_p  tap_p   vss sky130_fd_pr__res_high_po w=2.85 l=86.44     $ 10 kohm
xr2p tap_p   sense_p vss sky130_fd_pr__res_high_po w=2.85 l=25.05     $ 3 kohm
xr3p sense_p vss     vss sky130_fd_pr__res_high_po w=2.85 l=235.5     $ 27 kohm
xr1n feed_n  tap_n   vss sky130_fd_pr__res_high_po w=2.85 l=86.44
xr2n tap_n   sense_n vss sky130_fd_pr__res_high_po w=2.85 l=25.05
xr3n sense_n vss     vss sky130_fd_pr__res_high_po w=2.85 l=235.5

* Across the taps, against the 625 MHz ripple of a 1010 preamble, whose
* average error slows the fast loop once x3 limits. 0.13 pF costs about 10
* degrees of fast-mode margin.
xcf  tap_p    tap_n    sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ------------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------------

* Reference from vref, whose 0.35 V across res_high_po cancels most of the
* sheet-resistance corner of xrb
xbr  bias_p   vref     bias_r vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ 2.4 uA at tt
xrb  bias_r   vss      vss sky130_fd_pr__res_high_po w=0.35 l=154.0                                         $ 144 kohm
xbpd bias_p   bias_p   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ short and wide, so xbr keeps 0.17 V at ss_cold
xbpf bias_f   bias_p   vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xbpn bias_n   bias_p   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbfd bias_f   bias_f   vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbnd bias_n   bias_n   vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=15 ad=4.35 as=4.35 pd=38.7 ps=38.7     $ 15 segments of the normal tail

* ------------------------------------------------------------------------------
* Normal OTA
* ------------------------------------------------------------------------------

* Weak inversion, cascoded inputs, self-cascoded mirror
xnt  ntail    bias_n   vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ 0.15 uA at tt
xn1  ncas_1   sense_p  ntail vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ gm/ID near 25, 40 um2 for 0.9 mV of mismatch
xn2  ncas_2   sense_n  ntail vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xn1c ngate    tap_p    ncas_1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xn2c integ    tap_n    ncas_2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xn3  nmir_1   ngate    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4  nmir_2   ngate    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3c ngate    ngate    nmir_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 16 times the bottom device's W/L
xn4c integ    ngate    nmir_2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* ------------------------------------------------------------------------------
* Fast OTA
* ------------------------------------------------------------------------------

* Degenerated between split tails. 52 uA slews the integrator at 5 V/us.
* It runs in both modes, because tails switched off at fast discharged their
* nodes into integ for 100 ns. Short tails and diode, so that the bias line
* charges their gates within about 60 ns of wake. The mirror is a
* low-voltage cascode, whose diode sits one Vgs below vdd, where a
* self-cascode left the diode-side input cascode in triode at sf, 1.62 V and
* -40 C.
xft1 fsrc_1   bias_f   vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74  $ 26 uA at tt
xft2 fsrc_2   bias_f   vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
xrf  fsrc_1   fsrc_2   vss sky130_fd_pr__res_high_po w=0.35 l=20.7                                       $ 20 kohm: fast crossover 13 to 19 MHz, linear over the data ripple
xf1  fcas_1   sense_p  fsrc_1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
xf2  fcas_2   sense_n  fsrc_2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
xf1c fgate    tap_p    fcas_1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
xf2c fout     tap_n    fcas_2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
xf3  fmir_1   fgate    vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=27.84 as=27.84 pd=198.96 ps=198.96  $ 0.2 uA/um, gm/ID near 19 (pfet ss -40 C L 1), 1.17 V: 96 um2 halves the fast null's spread
xf4  fmir_2   fgate    vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=27.84 as=27.84 pd=198.96 ps=198.96
xf3c fgate    fcasc    fmir_1 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96
xf4c fout     fcasc    fmir_2 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96

* Cascode gate. The diode runs at 10 to 20 times the cascodes' density, so
* the mirror bottoms stay saturated and see equal drains. Its
* sink hangs on vbd, which settles within 13 ns of wake, because on bias_f
* it would slow that line and the fast OTA's start.
xfcb fcasc    fcasc    vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58      $ 4 uA/um at ss_cold
xfcn fcasc    vbn      vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ a tenth of a unit, 6 to 18 uA

* Output steering. Outside fast mode the output joins the mirror diode, so
* that no current reaches vref, which is the correction pair's reference.
* xsip is low-threshold because near 1 V at 1.62 V and -40 C a standard pair
* passed fast mode through 0.2 Mohm, a pole near 6 MHz with fout.
xsin fout     fast     integ vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsip fout     fastb    integ vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsrn fout     fastb    fgate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrp fout     fast     fgate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------

* Referred to vref and shorted in power-down, so that every wake starts from
* zero correction while vref settles
xci  integ    vref     sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4 m=6                                    $ 10 pF in six units, since Magic draws at most 30 um a side
xsr  integ    pd       vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Correction pair
* ------------------------------------------------------------------------------

* integ above vref sinks more from osp and lowers the x1 output that rises
* with the input
xcp  osp      integ    corr_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28   $ 4.4 uA/um at balance, gm/ID near 16 (nfet tt L 0.15)
xcn  osn      vref     corr_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xrcp corr_p   corr_tail vss sky130_fd_pr__res_high_po w=5.73 l=2.25                                     $ 0.2 kohm, 168 uA/um with the whole tail at ff_hot
xrcn corr_n   corr_tail vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xct  corr_tail vbn     vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.25 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8  $ 10 units: range above 25 mV at the pins, where 8 left the tail in triode at ss_cold

.ends
