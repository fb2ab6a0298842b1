* burst bench of the perlim macro
* ==============================================================================
* burst.sp    Small data after a wake into a preamble
* ==============================================================================

.include ../cells/perlim.spice
.include burst_prbs7.inc

* With en at 20 ns (sequencer.inc), ready rises 52 periods after pd falls,
* at 460.3 ns, and the data start at 460.4 ns, after 573 preamble bits.
.param offset_open=40m amp_open=10m
.param cm_hold={vdd - 0.44}

* Step limit a third of the 150 ps data edges of burst_prbs7.inc
.param edge=150p edge_steps=3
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

* ------------------------------------------------------------------------------
* Sources and loads
* ------------------------------------------------------------------------------

* A 1010 preamble at 20 mVpp at the pins, then PRBS7 at 5 mVpp from the first
* bit after ready rises, over a 40 mV offset, positive for xpos and negative
* for xneg, all open circuit. The offset ramps in over the first 10 ns from a
* zero differential.
vramp ramp  0   pwl(0 0 10n 1)

* The driving stage follows vcm while the macro is enabled and sits near the
* enabled level of vcm while it sleeps, when the vcm feed is open.
bcmp  cmp   0   v = (v(pd)/{vdd})*{cm_hold} + (1 - v(pd)/{vdd})*v(vcmp)
bcmn  cmn   0   v = (v(pd)/{vdd})*{cm_hold} + (1 - v(pd)/{vdd})*v(vcmn)

bspp  spp   cmp v = 0.25*{amp_open}*v(data) + 0.5*{offset_open}*v(ramp)
bsnp  snp   cmp v = -0.25*{amp_open}*v(data) - 0.5*{offset_open}*v(ramp)
bspn  spn   cmn v = 0.25*{amp_open}*v(data) - 0.5*{offset_open}*v(ramp)
bsnn  snn   cmn v = -0.25*{amp_open}*v(data) + 0.5*{offset_open}*v(ramp)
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

xpos inpp innp vcmp outpp outnp irefp pd fast vdd 0 perlim
xneg inpn innn vcmn outpn outnn irefn pd fast vdd 0 perlim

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

tran $&tmax 576n 0 $&tmax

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
let data_start = 460.4e-9
let data_lag_ns = (data_start - ready_rise)*1e9
print ready_ns data_lag_ns
.endc

.end
