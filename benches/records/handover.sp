* handover record run of the perlim macro
* ==============================================================================
* handover.sp    Preamble duty over 2 us after fast falls
* ==============================================================================

.include ../../cells/perlim.spice

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=0

* Stimulus timing in ns: en at 20, pd falling 24 later, fast held for 320.
.param t_en=20n t_pd={t_en + 24n} t_fast={t_pd + 320n} edge=150p
.param ui=800p period={2*ui} offset_sign=1 offset_open=40m swing_open=40m
.param pd_op=1 cm_hold=1.4

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 pwl(0 {pd_op*vdd} {t_pd} {pd_op*vdd} {t_pd + edge} 0)
vfast fast  0 pwl(0 0 {t_pd} 0 {t_pd + edge} {vdd} {t_fast} {vdd} {t_fast + edge} 0)
vrate rate  0 {rate*vdd}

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

* 1010 at 20 mVpp at the pins and a 40 mV offset, both open circuit. Both ramp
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

xdut inp inn vcm outp outn iref pd fast rate vdd 0 perlim

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* A 3 ps step limit puts the interpolated zero crossings within about 1 ps,
* against a duty window of 40 ps either side.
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

* The positive offset alone, since one run takes about 25 minutes
reset
tran 3p 2400n 0 3p
let vd = v(outp) - v(outn)
wrdata handover_pos.dat vd
.endc

.end
