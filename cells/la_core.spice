* ==============================================================================
* la_core.spice    Drawn chain of three gain cells
* ==============================================================================

.include la_gain.spice

.subckt la_core inp inn outp outn osp osn vbn vbr vdd vss

* Gain chain
x1 inp inn a1p  a1n  osp osn vbn vbr vdd vss la_gain
x2 a1p a1n a2p  a2n  n2p n2n vbn vbr vdd vss la_gain
x3 a2p a2n outp outn n3p n3n vbn vbr vdd vss la_gain

.ends
