* wake bench of the perlim macro
* ==============================================================================
* wake.sp    Wake from power-down through the co-simulated sequencer
* ==============================================================================

.include ../cells/perlim.spice

.param ui=800p period={2*ui} edge=150p offset_open=10m swing_open=40m
.param cm_hold={vdd - 0.44}
.param rate=0

* Rate change, for change=1: the host rate rises at t_change, 0.3 ns after a
* clock edge, and the 1010 halves its bit and its edges there, on the start of
* a rising edge of both patterns
.param change=0 t_change=500.2n
.param t_switch={t_change + 1 - change} quick_ui={ui/2} quick_edge={edge/2}

.csparam change_s={change} t_change_s={t_change} ui_s={ui}

* Step limit a third of the data edges, so that every edge holds three points
.param edge_steps=3
.param step_edge={edge/(1 + change)}
.csparam tmax={step_edge/edge_steps}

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
vrate rate_pin 0 pwl(0 {rate*vdd} {t_change} {rate*vdd} {t_change + 100p} {min(1, rate + change)*vdd})

* ------------------------------------------------------------------------------
* Sources and loads
* ------------------------------------------------------------------------------

* A 1010 at 20 mVpp at the pins over a 10 mV offset, both open circuit, with
* the offset positive for xpos and negative for xneg. Both ramp in over the
* first 10 ns from a zero differential, long before en. The data come from
* the time itself because the breakpoints of a long pulse train stopped the
* transient at a 4 ps step limit.
* Braces in a B-source hold one parameter each, because ngspice pastes an
* expression in without parentheses.
bdata data  0   v = time < {t_switch} ? v(slow) : v(quick)
bslow slow  0   v = -1 + 2*min(1, max(0, v(phase)/{edge})) - 2*min(1, max(0, (v(phase) - {ui})/{edge}))
bphase phase 0  v = max(time - 1n, 0) - {period}*floor(max(time - 1n, 0)/{period})
bquick quick 0  v = -1 + 2*min(1, max(0, v(phase2)/{quick_edge})) - 2*min(1, max(0, (v(phase2) - {quick_ui})/{quick_edge}))
bphase2 phase2 0 v = max(time - {t_change}, 0) - {ui}*floor(max(time - {t_change}, 0)/{ui})
vramp ramp  0   pwl(0 0 10n 1)

* The driving stage follows vcm while the macro is enabled and sits near the
* enabled level of vcm while it sleeps, when the vcm feed is open.
bcmp  cmp   0   v = (v(pd)/{vdd})*{cm_hold} + (1 - v(pd)/{vdd})*v(vcmp)
bcmn  cmn   0   v = (v(pd)/{vdd})*{cm_hold} + (1 - v(pd)/{vdd})*v(vcmn)

bspp  spp   cmp v = (0.25*{swing_open}*v(data) + 0.5*{offset_open})*v(ramp)
bsnp  snp   cmp v = -(0.25*{swing_open}*v(data) + 0.5*{offset_open})*v(ramp)
bspn  spn   cmn v = (0.25*{swing_open}*v(data) - 0.5*{offset_open})*v(ramp)
bsnn  snn   cmn v = -(0.25*{swing_open}*v(data) - 0.5*{offset_open})*v(ramp)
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

* Halving the step limit at ss_cold moved wake_ns by one period of the 1010
* and the duty by under 0.02 %. Fast falls near 460 ns, and the run ends 50
* periods later, long enough to show the duty held through the hand-over. A
* rate change is followed for the 500 ns that its figure allows.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outpp outnp outpn outnn pd fast ready vdd xpos.vbg

let stop = 540n
if change_s > 0.5
  let stop = t_change_s + 500n
end
tran $&tmax $&stop 0 $&tmax

let vd = v(outpp) - v(outnp)
wrdata wake_pos.dat vd
let vd = v(outpn) - v(outnn)
wrdata wake_neg.dat vd

* Sequencer edges and bias settling after pd falls, on the gain-cell line
let pd_fall = -1
let fast_fall = -1
let ready_rise = -1
let vbg_final = -1
let vbg_settled = -1
let logic_half = 0.5*v(vdd)
meas tran pd_fall when v(pd)=logic_half fall=1
meas tran fast_fall when v(fast)=logic_half fall=1
meas tran ready_rise when v(ready)=logic_half rise=1
meas tran vbg_final find v(xpos.vbg) at=530n
let vbg_target = 0.95*vbg_final
meas tran vbg_settled when v(xpos.vbg)=vbg_target rise=1
if (pd_fall < 0) | (fast_fall < 0) | (ready_rise < 0) | (vbg_final < 0) | (vbg_settled < 0)
  echo "Error: the sequencer or the bias line did not complete its wake"
end
let en_to_pd_ns = (pd_fall - 20n)*1e9
let fast_fall_ns = fast_fall*1e9
let ready_ns = ready_rise*1e9
let bias_settle_ns = (vbg_settled - pd_fall)*1e9
print en_to_pd_ns fast_fall_ns ready_ns bias_settle_ns

* Timing for perlim.measure: from en, or from the rate change to ready's
* last rise, with the duty after fast last falls
let last_fast_fall = -1
let last_ready_rise = -1
meas tran last_fast_fall when v(fast)=logic_half fall=last
meas tran last_ready_rise when v(ready)=logic_half rise=last
let after_ns = last_fast_fall*1e9 + 0.7
if change_s > 0.5
  if last_ready_rise < t_change_s
    echo "Error: ready did not rise again after the rate change"
  end
  let en_ns = t_change_s*1e9
  let period_ns = ui_s*1e9
  let ready_ns = last_ready_rise*1e9
  echo "en_ns = $&en_ns" > timing.txt
  echo "period_ns = $&period_ns" >> timing.txt
  echo "after_ns = $&after_ns" >> timing.txt
  echo "ready_ns = $&ready_ns" >> timing.txt
else
  let period_ns = 2*ui_s*1e9
  echo "en_ns = 20" > timing.txt
  echo "period_ns = $&period_ns" >> timing.txt
  echo "after_ns = $&after_ns" >> timing.txt
end
.endc

.end
