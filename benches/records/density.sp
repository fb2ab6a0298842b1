* density record of the perlim macro
* ==============================================================================
* density.sp    Worst resistor currents through a wake into overload
* ==============================================================================

* perlim/density.py fills in the paths, the save list and the peak measures
* before the run. The setting comes ahead of the header, so that a rate set
* by the run's parameters takes its place.
.param rate=0
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/perlim.spice

.param ui=800p period={2*ui} edge=150p swing_open=2.4 offset_open=120m
.param cm_hold={vdd - 0.44}

* ------------------------------------------------------------------------------
* Supplies, controls and reference current
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}

* Asleep until 20 ns, then fast settle until 200 ns
vpd   pd    0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vfast fast  0 pwl(0 0 20n 0 20.1n {vdd} 200n {vdd} 200.1n 0)
vrate rate  0 {rate*vdd}

iset  nset  0 200u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81.16 ps=81.16
xpop  irefp nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpon  irefn nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Sources and loads
* ------------------------------------------------------------------------------

* A 1010 at 1.2 Vpp at the pins switches every pair fully on each bit. The
* offset, 60 mV at the pins and past the correction range, holds the
* correction pair fully steered, positive for xpos and negative for xneg.
bdata data  0   v = -1 + 2*min(1, max(0, v(phase)/{edge})) - 2*min(1, max(0, (v(phase) - {ui})/{edge}))
bphase phase 0  v = max(time - 1n, 0) - {period}*floor(max(time - 1n, 0)/{period})
vramp ramp  0   pwl(0 0 10n 1)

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

.control
set num_threads=1
@SAVE@
tran 6p 300n 0 6p
@PEAKS@
.endc

.end
