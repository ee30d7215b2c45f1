* hb_nmccb stand-in: OUT follows INP at once with 34 mV of offset
.subckt hb_nmccb INP INN OUT VDD VSS
Eout M1 VSS INP VSS 1
Voffset OUT M1 34m
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
