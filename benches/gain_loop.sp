* gain_loop: x2 of la_core between x1 and x3
* ==============================================================================
* gain_loop.sp    Closed-loop peaking and loop gain of la_gain
* ==============================================================================

.include ../cells/la_core.spice
.include ../cells/la_buf.spice
.include ../cells/la_gain.spice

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
* Chain
* ------------------------------------------------------------------------------

* 50 ohm a side at the level of a gain cell's output
vsp      source_p  0         dc {vdd-0.4} ac 0.5
vsn      source_n  0         dc {vdd-0.4} ac -0.5
rsp      source_p  inp       50
rsn      source_n  inn       50

* x2 is judged inside the chain, driven by x1 and loaded by x3, so that its
* peaking includes the wiring of the drawn core.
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
* Loop gain copies
* ------------------------------------------------------------------------------

* The local loop is broken at DC in two schematic copies of the cell, each with
* its own bias, whose inputs and held ports follow the operating point of x2
* through behavioural sources. xheld_out has outp and outn held, so its osp and osn give
* the feedback pair's gain into the stage A loads. xheld_load has osp and osn
* held, so its outputs give the stage B gain. t0 is minus the product of the
* two slopes for a differential step of 2 mV in delta.
vdelta   delta     0         0
ibias2   vdd       vbn_loop  200u
xdiode2  vbn_loop  vbn_loop  0  0  sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=2.90 as=2.90 pd=21.16 ps=21.16
evbr2    vbr_loop  0         vbn_loop 0 {rate}

binp     loop_inp  0         v = v(xcore.a1p)
binn     loop_inn  0         v = v(xcore.a1n)
boutp    held_outp 0         v = v(xcore.a2p) + 0.5*v(delta)
boutn    held_outn 0         v = v(xcore.a2n) - 0.5*v(delta)
bosp     held_osp  0         v = v(xcore.n2p)  + 0.5*v(delta)
bosn     held_osn  0         v = v(xcore.n2n)  - 0.5*v(delta)

xheld_out  loop_inp loop_inn held_outp held_outn free_osp  free_osn  vbn_loop vbr_loop vdd 0 la_gain
xheld_load loop_inp loop_inn free_outp free_outn held_osp  held_osn  vbn_loop vbr_loop vdd 0 la_gain

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(xcore.a1p) v(xcore.a1n) v(xcore.a2p) v(xcore.a2n) v(free_osp) v(free_osn) v(free_outp) v(free_outn)

* Operating point
* A load drop outside this range is reported as an error, which voids the run
* rather than letting the ac analysis carry on from a bad point.
op
let load_drop = v(vdd) - 0.5*(v(xcore.a2p) + v(xcore.a2n))
if (load_drop < 0.15) | (load_drop > 0.6)
  echo "Error: operating point of x2 out of range"
end

* Closed loop
ac dec 100 1meg 30g
let response = db(v(xcore.a2p, xcore.a2n)/v(xcore.a1p, xcore.a1n))
meas ac gain_db find response at=100meg
let relative = response - gain_db
let peaking_db = vecmax(relative)
meas ac bw_hz when relative=-3 fall=last
let bw_mhz = bw_hz/1e6
print gain_db peaking_db bw_mhz

* Loop gain
dc vdelta -1m 1m 1m
let feedback_swing = v(free_osp) - v(free_osn)
let stage_b_swing = v(free_outp) - v(free_outn)
let feedback_gain = (feedback_swing[2] - feedback_swing[0])/2m
let stage_b_gain = (stage_b_swing[2] - stage_b_swing[0])/2m
let t0 = -feedback_gain*stage_b_gain
print t0
.endc

.end
