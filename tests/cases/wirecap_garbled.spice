* Extraction with a capacitor line cut short
.subckt blk a b vss
C0 a b
.ends
