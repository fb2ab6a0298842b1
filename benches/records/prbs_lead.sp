* prbs_lead record run of the perlim macro
* ==============================================================================
* prbs_lead.sp    PRBS7 at 5 mVpp after 0.5 us of data in fast mode
* ==============================================================================

.include ../../cells/perlim.spice
.include ../../build/records/prbs7_lead.inc

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=0

.param amp=5m

* Bits of the generated include: 800 ps from 2 ns with 150 ps edges
.param ui=800p edge=150p data_start=2n

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 0
vfast fast  0 pwl(0 {vdd} 500n {vdd} 500.15n 0)
vrate rate  0 {rate*vdd}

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

xdut inp inn vcm outp outn iref pd fast rate vdd 0 perlim

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* fast is held from the operating point until the stated time and then falls,
* as at the end of a wake. A 2 ps maximum step stopped ngspice at that edge,
* so the step limit is 3 ps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save outp outn
tran 2p 632n 0 3p
let vd = v(outp) - v(outn)
wrdata prbs.dat vd
.endc

.end
