* model bench: responses, offset range and output noise of the macro
* ==============================================================================
* macro.sp    Small-signal and noise runs of the macro for the chain model
* ==============================================================================

* perlim/model.py fills in the paths of the header, the netlist and the
* project, the setting and the suffix of the setting's records before the run.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/perlim.spice

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=@RATE@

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

* 50 ohm a side whose DC level follows vcm. vdiff is the open-circuit
* differential voltage, for the ac run and the offset sweep alike.
ecm   cm    0   vcm  0 1
vdiff diff  0   dc 0 ac 1
esp   sp    cm  diff 0 0.5
esn   sn    cm  diff 0 -0.5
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn outp outn vcm rate vdd xdut.xcore.a1p xdut.xcore.a1n xdut.xcore.a2p xdut.xcore.a2n
+ xdut.a3p xdut.a3n xdut.xdcoc.sense_p xdut.xdcoc.sense_n xdut.xdcoc.integ xdut.vref

* Operating point
op
let vcm_v = v(vcm)
let rate_level = v(rate) / v(vdd)
print vcm_v rate_level
if (vcm_v < 0.8) | (vcm_v > 1.9)
  echo "Error: operating point has vcm at $&vcm_v V"
end

* Responses at the pins, the inter-cell nets, x3 and the sense nodes
ac dec 50 1meg 10g
let vin = v(inp) - v(inn)
let va1 = v(xdut.xcore.a1p) - v(xdut.xcore.a1n)
let va2 = v(xdut.xcore.a2p) - v(xdut.xcore.a2n)
let va3 = v(xdut.a3p) - v(xdut.a3n)
let vout = v(outp) - v(outn)
let vsense = v(xdut.xdcoc.sense_p) - v(xdut.xdcoc.sense_n)
wrdata model_ac@SUFFIX@.dat vin va1 va2 va3 vout vsense

* Gain and bandwidth, as the ac bench takes them
let h = vout / vin
let hdb = db(h)
let gain_db = -1000
let bw_hz = -1
meas ac gain_db find hdb at=100meg
set gain_text = "$&gain_db"
let target = gain_db - 3
meas ac bw_hz when hdb=target cross=last
print gain_db bw_hz

* Offset range with the loop closed, in 1.25 mV steps at the pins
dc vdiff -150m 150m 2.5m
let vin = v(inp) - v(inn)
let va3 = v(xdut.a3p) - v(xdut.a3n)
let integrator = v(xdut.xdcoc.integ) - v(xdut.vref)
wrdata model_range@SUFFIX@.dat vin va3 integrator

* Output noise. The noise analysis needs the save list cleared and keeps only
* its spectra.
delete all
noise v(outp, outn) vdiff dec 20 1meg 10g
setplot noise1
let noise_fmin_hz = real(frequency[0])
let noise_fmax_hz = real(frequency[length(frequency) - 1])
print noise_fmin_hz noise_fmax_hz
setplot noise2
let noise_v = onoise_total
print noise_v
.endc

.end
