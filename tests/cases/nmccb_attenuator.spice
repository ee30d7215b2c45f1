* hb_nmccb stand-in: a gain of 0.5 with no pole, so the loop gain never reaches 0 dB
.subckt hb_nmccb INP INN OUT VDD VSS
Gfirst VSS N1 INP INN 1m
Rfirst N1 VSS 500
Eout OUT VSS N1 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
