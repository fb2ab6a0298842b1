* core_ac: la_core between a 50 ohm source and its loads
* ==============================================================================
* core_ac.sp    Gain and bandwidth of the drawn gain-cell chain
* ==============================================================================

.include ../cells/la_core.spice
.include ../cells/la_buf.spice

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=0

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd      vdd       0         {vdd}
vpd      pd        0         0

* One 200 uA diode for the chain and one for the buffer, as in la_bias
ibias    vdd       vbn       200u
xdiode   vbn       vbn       0  0  sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=2.90 as=2.90 pd=21.16 ps=21.16

* vbr follows the chain's line with rate high and sits at ground with rate low,
* as la_bias switches it
evbr     vbr       0         vbn 0 {rate}
ibuf     vdd       vbb       200u
xbdiode  vbb       vbb       0  0  sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=2.90 as=2.90 pd=21.16 ps=21.16

* ------------------------------------------------------------------------------
* Source and chain
* ------------------------------------------------------------------------------

* 50 ohm a side at the level of a gain cell's output
vsp      source_p  0         dc {vdd-0.4} ac 0.5
vsn      source_n  0         dc {vdd-0.4} ac -0.5
rsp      source_p  inp       50
rsn      source_n  inn       50

xcore    inp       inn       a3p a3n osp osn vbn vbr vdd 0 la_core

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* Output buffer into the macro's load
xbuf     a3p       a3n       outp outn vbb vdd 0 la_buf
rload    outp      outn      100
clp      outp      0         0.5p
cln      outn      0         0.5p

* Sense divider of la_dcoc's pre-filter, its feed switches held on by pd
xsp      feed_p    pd        a3p     vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xsn      feed_n    pd        a3n     vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xr1p     feed_p    tap_p     0       sky130_fd_pr__res_high_po w=2.85 l=86.44
xr2p     tap_p     sense_p   0       sky130_fd_pr__res_high_po w=2.85 l=25.05
xr3p     sense_p   0         0       sky130_fd_pr__res_high_po w=2.85 l=235.5
xr1n     feed_n    tap_n     0       sky130_fd_pr__res_high_po w=2.85 l=86.44
xr2n     tap_n     sense_n   0       sky130_fd_pr__res_high_po w=2.85 l=25.05
xr3n     sense_n   0         0       sky130_fd_pr__res_high_po w=2.85 l=235.5

* Estimated wire load of the sense and buffer taps, as in cells/perlim.spice
cw3p     a3p       0         20f
cw3n     a3n       0         20f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(a3p) v(a3n)

* Operating point
op
let load_drop = v(vdd) - 0.5*(v(a3p) + v(a3n))
if (load_drop < 0.15) | (load_drop > 0.6)
  echo "Error: operating point of la_core out of range"
end

* Gain and bandwidth, pin to pin
* The figures start below any value a measure can give, so that one left
* unset is caught.
let gain_db = -100
let bw_hz = -1
ac dec 100 1meg 30g
let response = db(v(a3p, a3n)/v(inp, inn))
meas ac gain_db find response at=100meg
let relative = response - gain_db
meas ac bw_hz when relative=-3 fall=last
if (gain_db < 0) | (bw_hz < 0)
  echo "Error: gain or bandwidth was not measured"
end
let bw_mhz = bw_hz/1e6
print gain_db bw_mhz
.endc

.end
