* power bench of the perlim macro
* ==============================================================================
* power.sp    Enabled power and power-down current
* ==============================================================================

.include ../cells/perlim.spice

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 pwl(0 0 100n 0 100.15n {vdd})
vfast fast  0 0

* iref from a PMOS mirror on the bench supply; viref reads the current that
* the macro sinks, which stops once pd opens the path
iset  nset  0 100u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo   nref  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
viref nref  iref 0

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------

* The driving stage keeps its enabled common mode while the macro sleeps, as
* a DC-coupled transimpedance stage does. A track-and-hold follows vcm while
* pd is low and holds once pd rises, so any current that the macro pushes
* into the driver in power-down reaches vdd and is counted.
ecmt  cmt   0   vcm 0 1
epdn  pdn   0   vdd pd 1
shold cmt   cmh pdn 0 swhold
chold cmh   0   1p
ecm   cm    0   cmh 0 1
.model swhold sw vt={vdd/2} vh=0.01 ron=1 roff=1e12

rsp   cm    inp 50
rsn   cm    inn 50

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

* Idle currents come from the transient, not from the operating point.
.control
set num_threads=1
save vdd#branch viref#branch vcm vdd
tran 50p 400n
meas tran ion  avg i(vdd)   from=60n  to=95n
meas tran irn  avg i(viref) from=60n  to=95n
meas tran ioff avg i(vdd)   from=350n to=395n
meas tran irf  avg i(viref) from=350n to=395n
meas tran vcm_on  find v(vcm) at=95n
meas tran vcm_pd  find v(vcm) at=395n
let supply = v(vdd)[0]
let pon_mw = supply * (-ion + irn) * 1e3
let ipd_ua = (-ioff + irf) * 1e6
print pon_mw ipd_ua vcm_on vcm_pd
.endc

.end
