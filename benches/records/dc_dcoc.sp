* dc_dcoc record run of the perlim macro
* ==============================================================================
* dc_dcoc.sp    Operating point of every la_dcoc device
* ==============================================================================

.include ../../cells/perlim.spice

* Setting, 0 for 1.25 Gb/s and 1 for 2.5 Gb/s
.param rate=0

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

ecm   cm    0   vcm 0 1
rsp   cm    inp 50
rsn   cm    inn 50
rload outp  outn 100

xdut inp inn vcm outp outn iref pd fast rate vdd 0 perlim

* ------------------------------------------------------------------------------
* Table
* ------------------------------------------------------------------------------

* Margin is Vds - Vdsat of the device model, with signs for the NMOS; a PMOS
* margin is printed for |Vds| - |Vdsat|. Needs --schematic for device names.
.control
set num_threads=1
op

* With mismatch the loop nulls the chain's offset, so what x3 keeps is the
* OTA's own offset and the divider's, referred to x3
let x3_offset_mv = (v(xdut.a3p) - v(xdut.a3n))*1e3
print x3_offset_mv

echo "device id_ua margin_v"
foreach dev xbr xbfd xbnd xnt xn1 xn2 xn1c xn2c xft1 xft2 xf1 xf2 xf1c xf2c xfcn xcp xcn xct
  let id_ua = abs(@m.xdut.xdcoc.{$dev}.msky130_fd_pr__nfet_01v8[id])*1e6
  let margin = @m.xdut.xdcoc.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdcoc.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "$dev $&id_ua $&margin"
end
foreach dev xbpd xbpf xbpn xn3 xn4 xn3c xn4c xf3 xf4 xf3c xf4c xfcb
  let id_ua = abs(@m.xdut.xdcoc.{$dev}.msky130_fd_pr__pfet_01v8[id])*1e6
  let margin = abs(@m.xdut.xdcoc.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdcoc.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "$dev $&id_ua $&margin"
end
echo "node volts"
foreach node xdut.a3p xdut.osp xdut.vref xdut.vbd xdut.xdcoc.integ xdut.xdcoc.sense_p xdut.xdcoc.tap_p xdut.xdcoc.ngate xdut.xdcoc.fgate xdut.xdcoc.fout xdut.xdcoc.corr_tail xdut.xdcoc.ntail xdut.xdcoc.fsrc_1 xdut.xdcoc.fcasc xdut.xdcoc.bias_p xdut.xdcoc.bias_n xdut.xdcoc.bias_f
  let level = v({$node})
  echo "$node $&level"
end
.endc

.end
