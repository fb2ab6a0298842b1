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

* Estimated wire load of the sense and buffer taps
cw3p a3p vss 5f
cw3n a3n vss 5f

.ends
