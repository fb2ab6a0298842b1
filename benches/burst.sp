* burst bench of the perlim macro
* ==============================================================================
* burst.sp    Small data after a wake into a preamble
* ==============================================================================

.include ../cells/perlim.spice
.include burst_prbs7.inc

* Stimulus timing in ns: en at 20, pd falling 24 later, fast held for 320.
.param t_en=20n t_pd={t_en + 24n} t_fast={t_pd + 320n} edge=150p
.param offset_sign=1 offset_open=40m amp_open=10m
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

* A 1010 preamble at 20 mVpp at the pins, then PRBS7 at 5 mVpp from the bit
* in which fast falls (364.4 ns), over a 40 mV offset, all open circuit. The
* offset ramps in over the first 10 ns from a zero differential.
vramp ramp  0   pwl(0 0 10n 1)
bsp   sp    cm  v = 0.25*{amp_open}*v(data) + 0.5*{offset_sign*offset_open}*v(ramp)
bsn   sn    cm  v = -0.25*{amp_open}*v(data) - 0.5*{offset_sign*offset_open}*v(ramp)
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

* The data's edges are 150 ps ramps, and a 3 ps step limit holds the
* interpolated crossings within about 1 ps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn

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
  tran 3p 480n 0 3p

  let vd = v(outp) - v(outn)
  if $sign = 1
    wrdata burst_pos.dat vd
  else
    wrdata burst_neg.dat vd
  end
end

.endc

.end
