* dcoc_fast record run of the perlim macro
* ==============================================================================
* dcoc_fast.sp    Fast-mode loop gain and fast OTA operating point
* ==============================================================================

.include ../../cells/la_term.spice
.include ../../cells/la_bias.spice
.include ../../cells/la_core.spice
.include ../../cells/la_buf.spice
.include ../../cells/la_dcoc.spice

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=0

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 0
vfast fast  0 {vdd}
vrate rate  0 {rate*vdd}

iset  nset  0 100u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo   iref  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Source, load and macro with the loop opened
* ------------------------------------------------------------------------------

* Wiring and break as in benches/dcoc_loop.sp
ecm   cm    0   vcm 0 1
rsp   cm    inp 50
rsn   cm    inn 50
rload outp  outn 100
clp   outp  0    0.5p
cln   outn  0    0.5p

xterm inp inn vcm 0 la_term
xbias iref pd fast rate vbg vbr vbb vbd vref vcm pdi pdb fasti fastb vdd 0 la_bias
xcore inp inn a3p a3n osp osn vbg vbr vdd 0 la_core
xbuf  a3p a3n outp outn vbb vdd 0 la_buf
xdcoc a3p a3n corr_p corr_n vbd vref pdi pdb fasti fastb vdd 0 la_dcoc
cw3p a3p 0 20f
cw3n a3n 0 20f

lbrp  corr_p osp    1meg
lbrn  corr_n osn    1meg
vsnp  corr_p hold_p 0
vsnn  corr_n hold_n 0
chp   hold_p 0      1k
chn   hold_n 0      1k
iinjp osp   0 dc 0 ac 0.5
iinjn osn   0 dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* Needs --schematic for device names. Margin is Vds - Vdsat of the device
* model, magnitudes for the PMOS.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
echo "device id_ua vds_v vdsat_v margin_v"
foreach dev xft1 xft2 xf1 xf2 xf1c xf2c xfcn xbfd xbr
  let id_ua = abs(@m.xdcoc.{$dev}.msky130_fd_pr__nfet_01v8[id])*1e6
  let vds = @m.xdcoc.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdcoc.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = vds - vdsat
  echo "$dev $&id_ua $&vds $&vdsat $&margin"
end
foreach dev xf3 xf4 xf3c xf4c xfcb xbpd xbpf
  let id_ua = abs(@m.xdcoc.{$dev}.msky130_fd_pr__pfet_01v8[id])*1e6
  let vds = abs(@m.xdcoc.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdcoc.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = vds - vdsat
  echo "$dev $&id_ua $&vds $&vdsat $&margin"
end
echo "switch ron_kohm"
let ron = 1e-3/@m.xdcoc.xsin.msky130_fd_pr__nfet_01v8[gds]
echo "xsin $&ron"
let ron = 1e-3/@m.xdcoc.xsip.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "xsip $&ron"
echo "node volts"
foreach node vdd vref xdcoc.integ xdcoc.sense_p xdcoc.tap_p xdcoc.fgate xdcoc.fout xdcoc.fmir_1 xdcoc.fmir_2 xdcoc.fcas_1 xdcoc.fsrc_1 xdcoc.fcasc xdcoc.bias_f
  let level = v({$node})
  echo "$node $&level"
end

ac dec 40 10k 1g
let loop = i(vsnp) - i(vsnn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let crossing_hz = -1
let margin_deg = -1
meas ac crossing_hz when loop_db=0 fall=1
meas ac margin_deg find loop_deg when loop_db=0 fall=1
if crossing_hz < 0
  echo "Error: loop gain has no crossing"
end
let fast_pm_deg = 180 + margin_deg
let fast_ugf_mhz = crossing_hz/1e6
print fast_pm_deg fast_ugf_mhz
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata fast_loop.dat loop_re loop_im

* Each stage of the loop per unit of test current, for the phase it adds
let a1 = v(xcore.a1p) - v(xcore.a1n)
let a3 = v(a3p) - v(a3n)
let sense = v(xdcoc.sense_p) - v(xdcoc.sense_n)
let integ = v(xdcoc.integ) - v(vref)
wrdata fast_stages.dat a1 a3 sense integ loop
.endc

.end
