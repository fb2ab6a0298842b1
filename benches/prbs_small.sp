* prbs_small bench of the perlim macro
* ==============================================================================
* prbs_small.sp    Eye, jitter and bit errors, PRBS7 at 5 mVpp
* ==============================================================================

.include ../cells/perlim.spice
.include prbs7.inc

.param amp=5m

* Step limit a third of the 150 ps edges of prbs7.inc. Halving it at ss_hot
* moved the DDJ by under 0.0004 UI, the eye by under 0.2 mV and no bit.
.param edge=150p edge_steps=3
.csparam tmax={edge/edge_steps}

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 0
vfast fast  0 0

* iref from a PMOS mirror on the bench supply
iset  nset  0 100u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo   iref  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------

* 50 ohm a side whose DC level follows vcm; amp is peak-to-peak at the pins,
* so the open-circuit swing is twice that
ecm   cm    0   vcm 0 1
esp   sp    cm  data 0 {0.5*amp}
esn   sn    cm  data 0 {-0.5*amp}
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

* The operating point settles the offset loop on the circuit's own offset with
* the sources at zero differential; the eye, jitter and bit errors come from
* perlim.measure on prbs.dat.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save outp outn

* The 127 measured bits end at 116.4 ns, and the run a few bits later.
tran $&tmax 124n 0 $&tmax
let vd = v(outp) - v(outn)
wrdata prbs.dat vd
.endc

.end
