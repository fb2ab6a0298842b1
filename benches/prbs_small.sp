* prbs_small bench of the perlim macro
* ==============================================================================
* prbs_small.sp    Eye, jitter and bit errors, PRBS7 at 5 mVpp
* ==============================================================================

.include ../cells/perlim.spice
.include prbs7.inc

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=0

.param amp=5m

* Bits of ui from data_start with edges of edge: 800 ps and 150 ps for
* 1.25 Gb/s, 400 ps and 75 ps for 2.5 Gb/s
.param ui=800p edge=150p data_start=2n
.csparam ui_s={ui} data_start_s={data_start}

* Step limit a third of the edges. Halving it at ss_hot with 150 ps edges
* moved the DDJ by under 0.0004 UI, the eye by under 0.2 mV and no bit.
.param edge_steps=3
.csparam tmax={edge/edge_steps}

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 0
vfast fast  0 0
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

* The operating point settles the offset loop on the circuit's own offset with
* the sources at zero differential; the eye, jitter and bit errors come from
* perlim.measure on prbs.dat.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save outp outn

* The run ends ten bits after the 127 measured ones.
let ui_ps = ui_s*1e12
let start_ns = data_start_s*1e9
let stop = data_start_s + 153*ui_s
tran $&tmax $&stop 0 $&tmax
echo "ui_ps = $&ui_ps" > timing.txt
echo "start_ns = $&start_ns" >> timing.txt
let vd = v(outp) - v(outn)
wrdata prbs.dat vd
.endc

.end
