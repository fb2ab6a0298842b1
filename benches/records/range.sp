* range record run of the perlim macro
* ==============================================================================
* range.sp    Offset-loop correction range from a DC source offset
* ==============================================================================

.include ../../cells/perlim.spice

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=0

.param offset=0

* ------------------------------------------------------------------------------
* Supplies, reference current, source and load
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbs   vbs   0 {vdd}
vpd   pd    0 0
vfast fast  0 0
vrate rate  0 {rate*vdd}

iset  nset  0 100u
xps   nset  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo   iref  nset vbs vbs sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* offset is open circuit a side, so the pins see about half of twice it
ecm   cm    0   vcm 0 1
vsp   sp    cm  {offset}
vsn   sn    cm  {-offset}
rsp   sp    inp 50
rsn   sn    inn 50
rload outp  outn 100

xdut inp inn vcm outp outn iref pd fast rate vdd 0 perlim

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

* The loop holds the range while x3's differential output stays near zero.
.control
set num_threads=1
echo "pins_mv x3_mv integrator_mv"
foreach value 0.025 -0.025 0.0265 -0.0265 0.028 -0.028 0.03 -0.03
  alterparam offset = $value
  reset
  op
  let pins_mv = (v(inp) - v(inn))*1e3
  let x3_mv = (v(xdut.a3p) - v(xdut.a3n))*1e3
  let integrator_mv = (v(xdut.xdcoc.integ) - v(xdut.vref))*1e3
  echo "$&pins_mv $&x3_mv $&integrator_mv"
end
.endc

.end
