* ac bench of the perlim macro
* ==============================================================================
* ac.sp    Gain, bandwidth and input noise of the macro
* ==============================================================================

.include ../cells/perlim.spice

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s, and the top of the noise band
* that the setting's bit rate needs
.param rate=0
.csparam noise_stop={1g + rate*1g}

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

* 50 ohm a side whose DC level follows vcm, driven differentially
ecm   cm    0   vcm 0 1
vsp   sp    cm  dc 0 ac 0.5
vsn   sn    cm  dc 0 ac 0.5 180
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
save vdd#branch vcm iref sp inp inn outp outn

* Operating point, with the iref pin's voltage that a reference source must
* allow for
op
let idd_ma = -i(vdd) * 1e3
let vcm_v = v(vcm)
let iref_v = v(iref)
print idd_ma vcm_v iref_v

* Gain and bandwidth
ac dec 50 1meg 10g
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hdb = db(h)
set wr_singlescale
set wr_vecnames
wrdata ac_gain.dat hdb
meas ac gain_db find hdb at=100meg
set gain_text = "$&gain_db"
let target = gain_db - 3
meas ac bw_hz when hdb=target cross=last
let bw_mhz = bw_hz / 1e6
meas ac peak_db max hdb
let rise_db = peak_db - gain_db
print gain_db bw_mhz rise_db

* Differential input impedance at the pins, at the 2.5 Gb/s setting's Nyquist
* frequency, from the current in the source's 50 ohm
let zin = (v(inp) - v(inn)) * 50 / (v(sp) - v(inp))
let zin_mag = mag(zin)
meas ac zin_ohms find zin_mag at=1.25g
print zin_ohms

* Input noise, pin to pin gain. The noise analysis needs the save list
* cleared and keeps only its spectra.
delete all
noise v(outp, outn) vsp dec 20 1meg $&noise_stop
setplot noise2
let vn_in_uvrms = onoise_total / 10^($gain_text / 20) * 1e6
print vn_in_uvrms
.endc

.end
