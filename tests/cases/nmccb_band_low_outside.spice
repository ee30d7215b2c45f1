* hb_nmccb stand-in: OUT follows INP at once with 31 mV of offset
.subckt hb_nmccb INP INN OUT VDD VSS
Eout M1 VSS INP VSS 1
Voffset OUT M1 31m
Isupply VDD VSS 20u
* bias lines for the benches' operating-point check
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
