* ==============================================================================
* la_dcoc.spice    Integrating offset-cancellation loop
* ==============================================================================

* Junction estimate on every MOS: ad = as = 0.29 W, pd = ps = 2 (W + 0.29 nf).

.subckt la_dcoc inp inn osp osn vbn vref pd pdb fast fastb vdd vss

* ------------------------------------------------------------------------------
* Pre-filter
* ------------------------------------------------------------------------------

* Divider to 0.675 of the x3 level with a tap 0.1 V above each sense node for
* the input cascodes. The wide bodies hold the divider mismatch near 0.05 %,
* and their own capacitance with the OTA inputs sets the pole near 75 MHz.
* The PMOS switches open the divider at the top in power-down, when x3's
* outputs rise to vdd, so the sense nodes fall to vss and the OTA inputs open
* every path from the mirrors into the integrator.
xsp  feed_p  pd      inp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32     $ 0.3 kohm at ss_cold, under 0.01 % of mismatch
xsn  feed_n  pd      inn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xr1p feed_p  tap_p   vss sky130_fd_pr__res_high_po w=2.85 l=86.44     $ 10 kohm
xr2p tap_p   sense_p vss sky130_fd_pr__res_high_po w=2.85 l=25.05     $ 3 kohm
xr3p sense_p vss     vss sky130_fd_pr__res_high_po w=2.85 l=235.5     $ 27 kohm
xr1n feed_n  tap_n   vss sky130_fd_pr__res_high_po w=2.85 l=86.44
xr2n tap_n   sense_n vss sky130_fd_pr__res_high_po w=2.85 l=25.05
xr3n sense_n vss     vss sky130_fd_pr__res_high_po w=2.85 l=235.5

* ------------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------------

* The reference device hangs from vref rather than vbn: vref carries the
* replica's 0.35 V across res_high_po, so the current loses most of its
* sheet-resistance corner and keeps a rising temperature slope. Both keep the
* normal-mode crossover inside its window.
xbr  bias_p   vref     bias_r vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ 2.4 uA at tt
xrb  bias_r   vss      vss sky130_fd_pr__res_high_po w=0.35 l=154.0                                         $ 144 kohm
xbpd bias_p   bias_p   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ short and wide, so xbr keeps 0.17 V at ss_cold
xbpf bias_f   bias_p   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpn bias_n   bias_p   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbfd bias_f   bias_f   vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnd bias_n   bias_n   vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=15 ad=4.35 as=4.35 pd=38.7 ps=38.7     $ 15 segments of the normal tail

* ------------------------------------------------------------------------------
* Normal OTA
* ------------------------------------------------------------------------------

* Five-transistor OTA in weak inversion with self-cascoded inputs and mirror.
* The cascodes hold both sides at equal drain voltages, so the output can sit
* at vref, far above the PMOS gate, without a systematic offset.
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

* The same OTA at about 170 times the current, degenerated between split
* tails, so that its crossover reaches 9 MHz and it slews the integrator at
* about 1.7 V/us at tt.
* It runs in both modes, and fast only steers its output between integ and
* vref, because switching its tails off let its mirror and cascode nodes
* discharge into integ for about 100 ns after fast fell. Its tails and their
* diode are short for their current, because the 1.2 uA of the diode must
* charge their gates at wake. At l=4 the fast OTA started 130 ns after pd
* fell at ss_cold.
xft1 fsrc_1   bias_f   vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ 8.6 uA at tt
xft2 fsrc_2   bias_f   vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrf  fsrc_1   fsrc_2   vss sky130_fd_pr__res_high_po w=0.35 l=25.94                                      $ 25 kohm
xf1  fcas_1   sense_p  fsrc_1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xf2  fcas_2   sense_n  fsrc_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xf1c fgate    tap_p    fcas_1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xf2c fout     tap_n    fcas_2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xf3  fmir_1   fgate    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf4  fmir_2   fgate    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf3c fgate    fgate    fmir_1 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xf4c fout     fgate    fmir_2 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* Output steering
xsin fout     fast     integ vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsip fout     fastb    integ vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrn fout     fastb    vref  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrp fout     fast     vref  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------

* The capacitor sits between integ and vref and is shorted in power-down, so
* every wake starts from zero correction wherever vref is while it settles.
xci  integ    vref     sky130_fd_pr__cap_mim_m3_1 w=69.84 l=69.84                                       $ 10 pF
xsr  integ    pd       vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Correction pair
* ------------------------------------------------------------------------------

* integ above vref sinks more from osp, which lowers the x1 output that rises
* with the input. Ten units hold the range above 25 mV at the pins at every
* corner, where eight lost the tail's saturation at full steer at ss_cold.
xcp  osp      integ    corr_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28   $ 4.4 uA/um at balance, gm/ID near 16 (nfet tt L 0.15)
xcn  osn      vref     corr_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xrcp corr_p   corr_tail vss sky130_fd_pr__res_high_po w=2.85 l=0.5                                      $ 0.2 kohm
xrcn corr_n   corr_tail vss sky130_fd_pr__res_high_po w=2.85 l=0.5
xct  corr_tail vbn     vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.25 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8  $ 10 units

* Estimated wire load, removed once drawn
cwsp sense_p  vss 5f
cwsn sense_n  vss 5f
cwi  integ    vss 10f
cwt  corr_tail vss 5f

.ends
