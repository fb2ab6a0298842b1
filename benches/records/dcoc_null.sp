* dcoc_null record run of the perlim macro
* ==============================================================================
* dcoc_null.sp    x3 offset at the loop's null in each mode
* ==============================================================================

.include ../../cells/perlim.spice

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=0

.param fast_level=0

* ------------------------------------------------------------------------------
* Supplies, reference current, source and load
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 0
vfast fast  0 {fast_level*vdd}
vrate rate  0 {rate*vdd}

iset  nset  0 100u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo   iref  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

ecm   cm    0   vcm 0 1
rsp   cm    inp 50
rsn   cm    inn 50
rload outp  outn 100

xdut inp inn vcm outp outn iref pd fast rate vdd 0 perlim

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* Without data the loop holds x3 at the offset of the OTA that drives the
* integrator, with the divider's, so the difference between the modes is the
* step that the normal loop removes after fast falls. The first figure is
* carried as text, because reset starts a new plot.
.control
set num_threads=1
op
let x3_normal_mv = (v(xdut.a3p) - v(xdut.a3n))*1e3
print x3_normal_mv
set normal_text = "$&x3_normal_mv"
alterparam fast_level=1
reset
op
let x3_fast_mv = (v(xdut.a3p) - v(xdut.a3n))*1e3
let x3_step_mv = $normal_text - x3_fast_mv
print x3_fast_mv x3_step_mv
.endc

.end
