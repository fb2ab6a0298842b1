* overload record run of the perlim macro
* ==============================================================================
* overload.sp    PRBS7 at 1.2 Vpp, every stage's output kept
* ==============================================================================

.include ../../cells/perlim.spice
.include ../prbs7.inc

.param rate=0
.param amp=1.2
.param ui=800p edge=150p data_start=2n
.csparam ui_s={ui} data_start_s={data_start}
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

iset  nset  0 100u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo   iref  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------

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

* The output of each cell, the buffer and the correction at x1's stage A
* loads, each in its own record for perlim.measure
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save outp outn xdut.xcore.a1p xdut.xcore.a1n xdut.xcore.a2p xdut.xcore.a2n xdut.a3p xdut.a3n xdut.osp xdut.osn

let ui_ps = ui_s*1e12
let start_ns = data_start_s*1e9
let stop = data_start_s + 153*ui_s
tran $&tmax $&stop 0 $&tmax
echo "ui_ps = $&ui_ps" > timing.txt
echo "start_ns = $&start_ns" >> timing.txt

let vd = v(xdut.xcore.a1p) - v(xdut.xcore.a1n)
wrdata x1.dat vd
let vd = v(xdut.xcore.a2p) - v(xdut.xcore.a2n)
wrdata x2.dat vd
let vd = v(xdut.a3p) - v(xdut.a3n)
wrdata x3.dat vd
let vd = v(outp) - v(outn)
wrdata out.dat vd
let vd = v(xdut.osp) - v(xdut.osn)
wrdata osp.dat vd
let osp_mean_mv = mean(vd)*1e3
let osp_min_mv = vecmin(vd)*1e3
let osp_max_mv = vecmax(vd)*1e3
print osp_mean_mv osp_min_mv osp_max_mv
.endc

.end
