* power bench of the perlim macro
* ==============================================================================
* power.sp    Enabled power and power-down current with la_wake
* ==============================================================================

* la_wake is the gate netlist on kit cells, and signoff supplies the cells it
* instantiates.
.include ../cells/perlim.spice
.include ../build/wake/la_wake.spice

* Timing in ns: en rises at 10 and falls at 510. pd falls at the gated edge of
* 32 and fast falls at 448. pd rises at 528, and the gate closes by 536. The
* windows are 392 to 432 in fast mode, 464 to 504 enabled and 600 to 680 asleep.
.param period=8n edge=100p t_en=10n t_off=510n

* Host rate pin, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s, held through sleep and
* wake. With rate=1 the macro's rate pin rises at the wake edge and falls
* again with pd.
.param rate=0
.csparam rate_set={rate}

* Step limit equal to the clock edges. The figures are averages over whole
* periods, and halving the limit moved them by under 0.4 uA and 0.01 mW.
.param edge_steps=1
.csparam tmax={edge/edge_steps}

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vwake vdd   vdd_wake 0

* iref from a PMOS mirror on the bench supply; viref reads the current that
* the macro sinks, which stops once pd opens the path
iset  nset  0 100u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo   nref  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
viref nref  iref 0

* ------------------------------------------------------------------------------
* Sequencer inputs
* ------------------------------------------------------------------------------

* The clock comes from the time itself, rising at each multiple of the period,
* because the breakpoints of a long pulse train can stop the transient.
bphase phase 0   v = time - {period}*floor(time/{period})
bclk   clk_source 0 v = {vdd}*(min(1, max(0, v(phase)/{edge})) - min(1, max(0, (v(phase) - {period}/2)/{edge})))

* Reset over the first 2 ns, so the operating point starts every register
* from its reset state
vrst  rst_source 0 pwl(0 0 2n 0 {2n + edge} {vdd})
ven   en_source  0 pwl(0 0 {t_en} 0 {t_en + edge} {vdd} {t_off} {vdd} {t_off + edge} 0)
vrate rate_pin   0 {rate*vdd}

* Driver impedance of each logic input
rclk  clk_source clk   100
rrst  rst_source rst_n 100
ren   en_source  en    100

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------

* The driving stage keeps its enabled common mode while the macro sleeps, as
* a DC-coupled transimpedance stage does. A track-and-hold follows vcm while
* pd is low and holds once pd rises, so any current that the macro pushes
* into the driver in power-down reaches vdd and is counted.
ecmt  cmt   0   vcm 0 1
epdn  pdn   0   vdd pd 1
shold cmt   cmh pdn 0 swhold
chold cmh   0   1p
ecm   cm    0   cmh 0 1
.model swhold sw vt={vdd/2} vh=0.01 ron=1 roff=1e12

rsp   cm    inp 50
rsn   cm    inn 50

rload outp  outn 100
clp   outp  0    0.5p
cln   outn  0    0.5p

* ------------------------------------------------------------------------------
* Sequencer and macro
* ------------------------------------------------------------------------------

xwake clk rst_n en rate_pin pd fast ready rate vdd_wake 0 la_wake
xdut  inp inn vcm outp outn iref pd fast rate vdd 0 perlim

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* Idle currents come from the transient, not from the operating point, and
* each window spans whole clock periods.
.control
set num_threads=1
save vdd#branch viref#branch vwake#branch vdd vcm pd fast rate xwake.gated_clk

* The run ends with the sleep window.
tran $&tmax 684n 0 $&tmax

* Sequencer states in each window
let half = 0.5*v(vdd)[0]
meas tran pd_on     max v(pd)              from=464n to=504n
meas tran fast_on   max v(fast)            from=464n to=504n
meas tran fast_mode min v(fast)            from=392n to=432n
meas tran pd_sleep  min v(pd)              from=600n to=680n
meas tran gate_peak max v(xwake.gated_clk) from=600n to=680n
meas tran rate_low  min v(rate)            from=392n to=504n
meas tran rate_high max v(rate)            from=392n to=504n
meas tran rate_off  max v(rate)            from=600n to=680n
if (pd_on > half) | (fast_on > half) | (fast_mode < half) | (pd_sleep < half)
  echo "Error: la_wake is not in the expected state in a window"
end
if (rate_off > half) | ((rate_set > 0.5) & (rate_low < half)) | ((rate_set < 0.5) & (rate_high > half))
  echo "Error: the rate pin of the macro does not follow the host rate"
end
if gate_peak > 0.1
  echo "Error: the clock gate of la_wake is open while asleep"
end

* Enabled, normal mode and fast mode
meas tran ion    avg i(vdd)   from=464n to=504n
meas tran irn    avg i(viref) from=464n to=504n
meas tran ifon   avg i(vdd)   from=392n to=432n
meas tran ifrn   avg i(viref) from=392n to=432n
meas tran vcm_on find v(vcm)  at=504n

* Asleep, with clk running
meas tran ioff   avg i(vdd)   from=600n to=680n
meas tran irf    avg i(viref) from=600n to=680n
meas tran iwake  avg i(vwake) from=600n to=680n
meas tran vcm_pd find v(vcm)  at=680n

let supply      = v(vdd)[0]
let pon_mw      = supply * (-ion + irn) * 1e3
let pon_fast_mw = supply * (-ifon + ifrn) * 1e3
let ipd_ua      = (-ioff + irf) * 1e6
let ipd_wake_ua = iwake * 1e6
print pon_mw pon_fast_mw ipd_ua ipd_wake_ua vcm_on vcm_pd
.endc

.end
