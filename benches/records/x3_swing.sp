* x3_swing record run of the perlim macro
* ==============================================================================
* x3_swing.sp    Limited differential swing at the output of x3
* ==============================================================================

.include ../../cells/perlim.spice

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=0

.param offset=0

* ------------------------------------------------------------------------------
* Supplies, reference current, source and load
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 0
vfast fast  0 0
vrate rate  0 {rate*vdd}

iset  nset  0 100u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo   iref  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

ecm   cm    0   vcm 0 1
vsp   sp    cm  {offset}
vsn   sn    cm  {-offset}
rsp   sp    inp 50
rsn   sn    inn 50
rload outp  outn 100

xdut inp inn vcm outp outn iref pd fast rate vdd 0 perlim

* ------------------------------------------------------------------------------
* Swing
* ------------------------------------------------------------------------------

* 100 mV at the pins of either sign is four times the correction range, so x3
* sits at its limits.
.control
set num_threads=1
alterparam offset = 0.1
reset
op
let high = v(xdut.a3p) - v(xdut.a3n)
set high_text = "$&high"
alterparam offset = -0.1
reset
op
let low = v(xdut.a3p) - v(xdut.a3n)
let x3_swing_mvpp = ($high_text - low)*1e3
let duty_pct_per_mv = 100/x3_swing_mvpp
print x3_swing_mvpp duty_pct_per_mv
.endc

.end
