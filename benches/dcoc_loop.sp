* dcoc_loop bench of the perlim macro
* ==============================================================================
* dcoc_loop.sp    Offset-loop gain and phase margin in both modes
* ==============================================================================

.include ../cells/la_term.spice
.include ../cells/la_bias.spice
.include ../cells/la_core.spice
.include ../cells/la_buf.spice
.include ../cells/la_dcoc.spice

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=0

.param fast_level=0

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 0
vfast fast  0 {fast_level*vdd}
vrate rate  0 {rate*vdd}

* iref from a PMOS mirror on the bench supply
iset  nset  0 100u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo   iref  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------

* 50 ohm a side whose DC level follows vcm, at zero differential
ecm   cm    0   vcm 0 1
rsp   cm    inp 50
rsn   cm    inn 50

rload outp  outn 100
clp   outp  0    0.5p
cln   outn  0    0.5p

* ------------------------------------------------------------------------------
* Macro with the offset loop opened
* ------------------------------------------------------------------------------

* The blocks of cells/perlim.spice with the same wiring and wire loads, except
* that the correction outputs of xdcoc reach osp and osn of x1 through the
* break below.
xterm inp inn vcm 0 la_term
xbias iref pd fast rate vbg vbr vbb vbd vref vcm pdi pdb fasti fastb vdd 0 la_bias
xcore inp inn a3p a3n osp osn vbg vbr vdd 0 la_core
xbuf  a3p a3n outp outn vbb vdd 0 la_buf
xdcoc a3p a3n corr_p corr_n vbd vref pdi pdb fasti fastb vdd 0 la_dcoc

cw3p a3p 0 20f
cw3n a3n 0 20f

* ------------------------------------------------------------------------------
* Break
* ------------------------------------------------------------------------------

* The inductors close the loop at DC, so the operating point is the macro's
* own, and open it above about 1 mHz. The capacitors hold the correction
* outputs at AC ground, and the sense sources read the current they sink.
lbrp  corr_p osp    1meg
lbrn  corr_n osn    1meg
vsnp  corr_p hold_p 0
vsnn  corr_n hold_n 0
chp   hold_p 0      1k
chn   hold_n 0      1k

* Test current, sunk from osp and returned at osn
iinjp osp   0 dc 0 ac 0.5
iinjn osn   0 dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vsnp#branch vsnn#branch a3p a3n vref

* Loop gain is minus the differential current that xdcoc sinks per unit of test
* current. The first pass is the normal mode, the second the fast mode.
foreach fast_on 0 1
  if $fast_on = 1
    alterparam fast_level=1
    reset
  end

  op
  let vref_level = v(vref)
  let a3_offset_mv = (v(a3p) - v(a3n))*1e3
  if (vref_level < 0.5) | (vref_level > 1.7)
    echo "Error: reference level $&vref_level V out of range"
  end

  ac dec 40 10m 1g
  let loop = i(vsnp) - i(vsnn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)

  let crossing_hz = -1
  let margin_deg = -1
  let dc_db = -1
  meas ac crossing_hz when loop_db=0 fall=1
  meas ac margin_deg find loop_deg when loop_db=0 fall=1
  meas ac dc_db find loop_db at=10m
  if (crossing_hz < 0) | (dc_db < 0)
    echo "Error: loop gain has no crossing"
  end

  * The loop has one integration, so its phase starts near -90 deg and the
  * margin is 180 deg plus the phase at the crossing.
  let margin = 180 + margin_deg
  if $fast_on = 0
    let pm_deg = margin
    let ugf_khz = crossing_hz/1e3
    let loop_dc_db = dc_db
    print pm_deg ugf_khz loop_dc_db
  else
    let fast_pm_deg = margin
    let fast_ugf_mhz = crossing_hz/1e6
    let fast_loop_dc_db = dc_db
    print fast_pm_deg fast_ugf_mhz fast_loop_dc_db
  end
end
.endc

.end
