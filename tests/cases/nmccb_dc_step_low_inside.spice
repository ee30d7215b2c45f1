* hb_nmccb stand-in: OUT follows INP at once with a gain of 0.51, so its DC step is 0.51 of the input's
.subckt hb_nmccb INP INN OUT VDD VSS
Eout OUT VSS INP VSS 0.51
Isupply VDD VSS 20u
* bias lines for the benches' operating-point check
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
