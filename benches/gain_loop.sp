* gain_loop: la_gain between a driving and a loading cell
* ==============================================================================
* gain_loop.sp    Closed-loop peaking and loop gain of la_gain
* ==============================================================================

.include ../cells/la_gain.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd      vdd       0         {vdd}
ibias    vdd       vbn       200u
xdiode   vbn       vbn       0  0  sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=2.90 as=2.90 pd=21.16 ps=21.16

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

* Sources
vsp      source_p  0         dc {vdd-0.4} ac 0.5
vsn      source_n  0         dc {vdd-0.4} ac -0.5
rsp      source_p  in_p      50
rsn      source_n  in_n      50

* Cells
* The loading cell drives a fourth cell with open outputs, so that its own
* input capacitance carries a realistic Miller term.
xdrive   in_p      in_n      dut_inp   dut_inn   drive_osp drive_osn vbn vdd 0 la_gain
xdut     dut_inp   dut_inn   dut_outp  dut_outn  dut_osp   dut_osn   vbn vdd 0 la_gain
xload    dut_outp  dut_outn  load_outp load_outn load_osp  load_osn  vbn vdd 0 la_gain
xnext    load_outp load_outn next_outp next_outn next_osp  next_osn  vbn vdd 0 la_gain

* ------------------------------------------------------------------------------
* Loop gain copies
* ------------------------------------------------------------------------------

* The local loop is broken at DC in two copies of the cell, each with its own
* bias, whose inputs and held ports follow the operating point of xdut through
* behavioural sources. xheld_out has outp and outn held, so its osp and osn give
* the feedback pair's gain into the stage A loads. xheld_load has osp and osn
* held, so its outputs give the stage B gain. t0 is minus the product of the
* two slopes for a differential step of 2 mV in delta.
vdelta   delta     0         0
ibias2   vdd       vbn_loop  200u
xdiode2  vbn_loop  vbn_loop  0  0  sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=2.90 as=2.90 pd=21.16 ps=21.16

binp     loop_inp  0         v = v(dut_inp)
binn     loop_inn  0         v = v(dut_inn)
boutp    held_outp 0         v = v(dut_outp) + 0.5*v(delta)
boutn    held_outn 0         v = v(dut_outn) - 0.5*v(delta)
bosp     held_osp  0         v = v(dut_osp)  + 0.5*v(delta)
bosn     held_osn  0         v = v(dut_osn)  - 0.5*v(delta)

xheld_out  loop_inp loop_inn held_outp held_outn free_osp  free_osn  vbn_loop vdd 0 la_gain
xheld_load loop_inp loop_inn free_outp free_outn held_osp  held_osn  vbn_loop vdd 0 la_gain

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(dut_inp) v(dut_inn) v(dut_outp) v(dut_outn) v(free_osp) v(free_osn) v(free_outp) v(free_outn)

* Operating point
* A load drop outside this range is reported as an error, which voids the run
* rather than letting the ac analysis carry on from a bad point.
op
let load_drop = v(vdd) - 0.5*(v(dut_outp) + v(dut_outn))
if (load_drop < 0.15) | (load_drop > 0.6)
  echo "Error: operating point of xdut out of range"
end

* Closed loop
ac dec 100 1meg 30g
let response = db(v(dut_outp, dut_outn)/v(dut_inp, dut_inn))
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
