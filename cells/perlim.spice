* ==============================================================================
* perlim.spice    Top level of the perlim limiting amplifier
* ==============================================================================

.subckt perlim inp inn vcm outp outn iref pd fast vdd vss

* Input and bias
xterm inp inn vcm vss la_term
xbias iref pd fast vbg vbb vbd vref vcm pdi pdb fasti fastb vdd vss la_bias

* Gain chain
x1 inp inn a1p a1n osp osn vbg vdd vss la_gain
x2 a1p a1n a2p a2n n2p n2n vbg vdd vss la_gain
x3 a2p a2n a3p a3n n3p n3n vbg vdd vss la_gain

* Output buffer
xbuf a3p a3n outp outn vbb vdd vss la_buf

* Offset loop
xdcoc a3p a3n osp osn vbd vref pdi pdb fasti fastb vdd vss la_dcoc

* Estimated wire load between the cells, removed once drawn
cw1p a1p vss 10f
cw1n a1n vss 10f
cw2p a2p vss 10f
cw2n a2n vss 10f
cw3p a3p vss 20f
cw3n a3n vss 20f

.ends
