* ==============================================================================
* perlim.spice    Top level of the perlim limiting amplifier
* ==============================================================================

.subckt perlim inp inn vcm outp outn iref pd fast rate vdd vss

* Input and bias
xterm inp inn vcm vss la_term
xbias iref pd fast rate vbg vbr vbb vbd vref vcm pdi pdb fasti fastb vdd vss la_bias

* Gain chain
xcore inp inn a3p a3n osp osn vbg vbr vdd vss la_core

* Output buffer
xbuf a3p a3n outp outn vbb vdd vss la_buf

* Offset loop
xdcoc a3p a3n osp osn vbd vref pdi pdb fasti fastb vdd vss la_dcoc

* ------------------------------------------------------------------------------
* Wiring between blocks
* ------------------------------------------------------------------------------

* Estimated from the floorplan, with la_term left of la_core, la_buf right of
* it, la_dcoc under la_core and la_bias under la_buf, at 0.1 fF per um of
* 0.5 um met2 (the kit's technology LEF gives 0.084 fF/um over substrate, and
* neighbours add to it). The 2 um links from la_term to x1 and from x3 to
* la_buf are left out.
cw3p  a3p  vss 4f       $ x3 to la_buf and down to la_dcoc's divider, 40 um
cw3n  a3n  vss 4f
cwsp  osp  vss 3.2f     $ la_dcoc's correction pair up to x1, 32 um
cwsn  osn  vss 3.2f
cwg   vbg  vss 3.1f     $ la_bias up to la_core's bias rows, 31 um
cwr   vbr  vss 3.1f
cwb   vbb  vss 3.6f     $ la_bias up to la_buf's tail row, 36 um
cwd   vbd  vss 9f       $ la_bias across to the foot of la_dcoc, 90 um
cwv   vref vss 9f
cwpi  pdi  vss 9f
cwpb  pdb  vss 9f
cwfi  fasti vss 9f
cwfb  fastb vss 9f
cwcm  vcm  vss 25f      $ la_bias to la_term under la_core, 250 um

.ends
