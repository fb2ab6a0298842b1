* model bench: DC transfers of the macro with its offset loop held open
* ==============================================================================
* open_loop.sp    Cell, buffer and offset-loop transfers for the chain model
* ==============================================================================

* perlim/model.py fills in the paths of the header, the netlist and the
* project, the setting and the suffix of the setting's records before the run.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/perlim.spice

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=@RATE@

.param fast_level=0

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 0
vfast fast  0 {fast_level*vdd}
vrate rate  0 {rate*vdd}

* iref from a PMOS mirror on the bench supply
iset  nset  0 100u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo   iref  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------

* 50 ohm a side whose DC level follows vcm, vdiff open circuit
ecm   cm    0   vcm  0 1
vdiff diff  0   0
esp   sp    cm  diff 0 0.5
esn   sn    cm  diff 0 -0.5
rsp   sp    inp 50
rsn   sn    inn 50

rload outp  outn 100
clp   outp  0    0.5p
cln   outn  0    0.5p

* ------------------------------------------------------------------------------
* Macro with the integrator held
* ------------------------------------------------------------------------------

xdut inp inn vcm outp outn iref pd fast rate vdd 0 perlim

* vhold sets the integrator's voltage against vref and takes the current
* that the OTAs push into it. At 0 V the correction is zero, as after a wake.
vhold xdut.xdcoc.integ xdut.vref dc 0 ac 1

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn outp outn rate vdd xdut.xcore.a1p xdut.xcore.a1n xdut.xcore.a2p xdut.xcore.a2n
+ xdut.a3p xdut.a3n vhold#branch

* Under signoff's HSPICE compatibility mode every DC point starts with gmin
* stepping, near 0.13 s a point at tt, so the sweeps are coarse and each
* serves one use.

* Every cell and the buffer into their limits
dc vdiff -1 1 20m
let vin = v(inp) - v(inn)
let va1 = v(xdut.xcore.a1p) - v(xdut.xcore.a1n)
let va2 = v(xdut.xcore.a2p) - v(xdut.xcore.a2n)
let va3 = v(xdut.a3p) - v(xdut.a3n)
let vout = v(outp) - v(outn)
wrdata model_dc@SUFFIX@.dat vin va1 va2 va3 vout
let rate_level = mean(v(rate)) / mean(v(vdd))
print rate_level

* Slopes through zero
dc vdiff -0.4m 0.4m 0.1m
let vin = v(inp) - v(inn)
let va1 = v(xdut.xcore.a1p) - v(xdut.xcore.a1n)
let va2 = v(xdut.xcore.a2p) - v(xdut.xcore.a2n)
let va3 = v(xdut.a3p) - v(xdut.a3n)
let vout = v(outp) - v(outn)
let ota = i(vhold)
wrdata model_dc_centre@SUFFIX@.dat vin va1 va2 va3 vout ota

* Normal OTA over x3's swing
dc vdiff -20m 20m 1m
let va3 = v(xdut.a3p) - v(xdut.a3n)
let ota = i(vhold)
wrdata model_dc_ota@SUFFIX@.dat va3 ota

* Correction at x1 against the integrator voltage, the sweep's own scale
dc vhold -20m 20m 10m
let va1 = v(xdut.xcore.a1p) - v(xdut.xcore.a1n)
wrdata model_correction@SUFFIX@.dat va1

* Integrating capacitance. At 10 MHz the loop's own current, which has a pole
* near 1 MHz, adds under 1 % to that of the capacitor.
ac lin 1 10meg 10meg
let capacitance_f = -imag(i(vhold)) / (2 * pi * 10e6)
print capacitance_f

* Both OTAs in fast mode
alterparam fast_level=1
reset
dc vdiff -20m 20m 1m
let va3 = v(xdut.a3p) - v(xdut.a3n)
let ota = i(vhold)
wrdata model_dc_fast@SUFFIX@.dat va3 ota

dc vdiff -0.4m 0.4m 0.1m
let va3 = v(xdut.a3p) - v(xdut.a3n)
let ota = i(vhold)
wrdata model_dc_fast_centre@SUFFIX@.dat va3 ota
.endc

.end
