* wake bench of the perlim macro
* ==============================================================================
* wake.sp    Wake from power-down with an offset in the sources
* ==============================================================================

.include ../cells/perlim.spice

* Stimulus timing in ns: en at 20, pd falling 24 later, fast held for 320.
.param t_en=20n t_pd={t_en + 24n} t_fast={t_pd + 320n} edge=150p
.param ui=800p period={2*ui} offset_sign=1 offset_open=10m swing_open=40m
.param pd_op=1 cm_hold=1.4

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 pwl(0 {pd_op*vdd} {t_pd} {pd_op*vdd} {t_pd + edge} 0)
vfast fast  0 pwl(0 0 {t_pd} 0 {t_pd + edge} {vdd} {t_fast} {vdd} {t_fast + edge} 0)

* iref from a PMOS mirror on the bench supply
iset  nset  0 100u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo   iref  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------

* The driving stage follows vcm while the macro is enabled and holds the
* enabled level while pd is high, when the vcm feed is open, so any current
* that the macro pushes into the driver in power-down flows.
bcm   cm    0   v = (v(pd)/{vdd})*{cm_hold} + (1 - v(pd)/{vdd})*v(vcm)

* 1010 at 20 mVpp at the pins and a 10 mV offset, both open circuit. Both ramp
* in over the first 10 ns from a zero differential, long before en. The data
* come from the time itself because the breakpoints of a long pulse train
* stopped the transient at a 4 ps step limit.
bdata data  0   v = -1 + 2*min(1, max(0, v(phase)/{edge})) - 2*min(1, max(0, (v(phase) - {ui})/{edge}))
bphase phase 0  v = max(time - 1n, 0) - {period}*floor(max(time - 1n, 0)/{period})
vramp ramp  0   pwl(0 0 10n 1)
bsp   sp    cm  v = (0.25*{swing_open}*v(data) + 0.5*{offset_sign*offset_open})*v(ramp)
bsn   sn    cm  v = -(0.25*{swing_open}*v(data) + 0.5*{offset_sign*offset_open})*v(ramp)
rsp   sp    inp 50
rsn   sn    inn 50

rload outp  outn 100
clp   outp  0    0.5p
cln   outn  0    0.5p

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xdut inp inn vcm outp outn iref pd fast vdd 0 perlim

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* A 3 ps step limit puts the interpolated zero crossings within about 1 ps,
* against a duty window of 40 ps either side.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn pd vdd xdut.vbg

* Enabled level of vcm for the source held during power-down
alterparam pd_op=0
reset
op
let vcm_enabled = v(vcm)
if (vcm_enabled < 0.8) | (vcm_enabled > 1.9)
  echo "Error: operating point with pd low has vcm at $&vcm_enabled V"
end
set hold_text = "$&vcm_enabled"
alterparam pd_op=1
alterparam cm_hold = $hold_text

* Both offset signs
foreach sign 1 -1
  alterparam offset_sign = $sign
  reset
  tran 3p 700n 0 3p

  let vd = v(outp) - v(outn)
  if $sign = 1
    wrdata wake_pos.dat vd
  else
    wrdata wake_neg.dat vd
  end

  * Bias settling after pd falls, on the gain-cell line
  let pd_fall = -1
  let vbg_final = -1
  let vbg_settled = -1
  let pd_half = 0.5*v(vdd)
  meas tran pd_fall when v(pd)=pd_half fall=1
  meas tran vbg_final find v(xdut.vbg) at=690n
  let vbg_target = 0.95*vbg_final
  meas tran vbg_settled when v(xdut.vbg)=vbg_target rise=1
  if (pd_fall < 0) | (vbg_final < 0) | (vbg_settled < 0)
    echo "Error: vbg did not settle"
  end
  if $sign = 1
    let bias_settle_ns = (vbg_settled - pd_fall)*1e9
    print bias_settle_ns
  end
end
.endc

.end
