* burst bench of the perlim macro
* ==============================================================================
* burst.sp    Small data after a wake into a preamble
* ==============================================================================

.include ../cells/perlim.spice
.include burst_prbs7.inc

* Bits of ui with edges of edge. The 1010 preamble starts at 2 ns and the data
* at data_start, an odd number of bits later (573 of 800 ps, 1147 of 400 ps),
* so that the preamble ends on a one. With en at 20 ns (sequencer.inc) ready
* rises 52 periods after pd falls, at 460.3 ns, and the data start at 460.4 ns
* with 800 ps bits and at 460.8 ns with 400 ps bits.
.param ui=800p edge=150p data_start=460.4n
.param preamble_from={2n - edge/2} preamble_top={2n + edge/2} preamble_period={2*ui}
.param data_from={data_start - edge/2}

.csparam ui_s={ui} data_start_s={data_start}
.param offset_open=40m amp_open=10m
.param cm_hold={vdd - 0.44}
.param rate=0

* Step limit a third of the data edges
.param edge_steps=3
.csparam tmax={edge/edge_steps}

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}

* iref from a PMOS mirror on the bench supply, one for each macro
iset  nset  0 200u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81.16 ps=81.16
xpop  irefp nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpon  irefn nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

.include sequencer.inc

* Host rate pin, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
vrate rate_pin 0 {rate*vdd}

* ------------------------------------------------------------------------------
* Sources and loads
* ------------------------------------------------------------------------------

* A 1010 preamble at 20 mVpp at the pins, then PRBS7 at 5 mVpp from the first
* bit after ready rises, over a 40 mV offset, positive for xpos and negative
* for xneg, all open circuit. The offset ramps in over the first 10 ns from a
* zero differential. The preamble comes from the time itself, like the wake
* bench's 1010, and hands over to the PRBS7 source where both sit at 4.
* Braces in a B-source hold one parameter each, because ngspice pastes an
* expression in without parentheses.
bmix mix    0   v = time < {data_from} ? v(preamble) : v(data)
bpre preamble 0 v = time < {preamble_top} ? 4*max(0, (time - {preamble_from})/{edge}) : 4*(-1 + 2*min(1, max(0, v(phase)/{edge})) - 2*min(1, max(0, (v(phase) - {ui})/{edge})))
bphase phase 0  v = max(time - {preamble_from}, 0) - {preamble_period}*floor(max(time - {preamble_from}, 0)/{preamble_period})
vramp ramp  0   pwl(0 0 10n 1)

* The driving stage follows vcm while the macro is enabled and sits near the
* enabled level of vcm while it sleeps, when the vcm feed is open.
bcmp  cmp   0   v = (v(pd)/{vdd})*{cm_hold} + (1 - v(pd)/{vdd})*v(vcmp)
bcmn  cmn   0   v = (v(pd)/{vdd})*{cm_hold} + (1 - v(pd)/{vdd})*v(vcmn)

bspp  spp   cmp v = 0.25*{amp_open}*v(mix) + 0.5*{offset_open}*v(ramp)
bsnp  snp   cmp v = -0.25*{amp_open}*v(mix) - 0.5*{offset_open}*v(ramp)
bspn  spn   cmn v = 0.25*{amp_open}*v(mix) - 0.5*{offset_open}*v(ramp)
bsnn  snn   cmn v = -0.25*{amp_open}*v(mix) + 0.5*{offset_open}*v(ramp)
rspp  spp   inpp 50
rsnp  snp   innp 50
rspn  spn   inpn 50
rsnn  snn   innn 50

rloadp outpp outnp 100
clpp   outpp 0     0.5p
clnp   outnp 0     0.5p
rloadn outpn outnn 100
clpn   outpn 0     0.5p
clnn   outnn 0     0.5p

* ------------------------------------------------------------------------------
* Macros
* ------------------------------------------------------------------------------

xpos inpp innp vcmp outpp outnp irefp pd fast rate vdd 0 perlim
xneg inpn innn vcmn outpn outnn irefn pd fast rate vdd 0 perlim

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* Halving the step limit at ss_cold moved the DDJ by under 0.0002 UI and the
* eye by under 0.2 mV. The run ends with the 127th bit after ready.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outpp outnp outpn outnn ready vdd

* The run ends ten bits after the 127 measured ones.
let stop = data_start_s + 145*ui_s
tran $&tmax $&stop 0 $&tmax

let vd = v(outpp) - v(outnp)
wrdata burst_pos.dat vd
let vd = v(outpn) - v(outnn)
wrdata burst_neg.dat vd

* ready against the start of the data
let ready_rise = -1
let logic_half = 0.5*v(vdd)
meas tran ready_rise when v(ready)=logic_half rise=1
if ready_rise < 0
  echo "Error: ready did not rise"
end
let ready_ns = ready_rise*1e9
let data_lag_ns = (data_start_s - ready_rise)*1e9
print ready_ns data_lag_ns

let ui_ps = ui_s*1e12
let start_ns = data_start_s*1e9
echo "ui_ps = $&ui_ps" > timing.txt
echo "start_ns = $&start_ns" >> timing.txt
echo "en_ns = 20" >> timing.txt
.endc

.end
