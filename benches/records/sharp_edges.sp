* sharp_edges record run of the perlim macro
* ==============================================================================
* sharp_edges.sp    Data with 75 ps edges, default tolerances
* ==============================================================================

.include ../../cells/perlim.spice

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=0

.param amp=20m

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 pwl(0 {vdd} 20n {vdd} 20.15n 0)
vfast fast  0 pwl(0 0 20n 0 20.15n {vdd} 340n {vdd} 340.15n 0)
vrate rate  0 {rate*vdd}

iset  nset  0 100u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo   iref  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------

* Bits of 400 ps and 800 ps with 75 ps edges, unit amplitude, repeated
vdata data  0 pwl(0 -1 0.4n -1 0.475n 1 0.8n 1 0.875n -1 1.6n -1 1.675n 1 2.4n 1 2.475n -1) r=0
ecm   cm    0   vcm 0 1
esp   sp    cm  data 0 {0.5*amp}
esn   sn    cm  data 0 {-0.5*amp}
rsp   sp    inp 50
rsn   sn    inn 50

rload outp  outn 100
clp   outp  0    0.5p
cln   outn  0    0.5p

xdut inp inn vcm outp outn iref pd fast rate vdd 0 perlim

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The step limit of 3 ps is what the run needs: left to the 2 ps print step,
* ngspice stops with "timestep too small" at a data breakpoint, as it does in
* breakpoint.sp with no block of the macro.
.control
set num_threads=1
save outp outn
foreach value 0.02
  alterparam amp = $value
  reset
  tran 2p 400n 0 3p
  let swing_mv = (vecmax(v(outp) - v(outn)) - vecmin(v(outp) - v(outn)))*1e3
  print swing_mv
end
.endc

.end
