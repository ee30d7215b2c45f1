* hb_nmccb stand-in: 180 dB with one pole at 10 Hz, so the loop gain is still 20 dB at 1 GHz
.subckt hb_nmccb INP INN OUT VDD VSS
Gfirst VSS N1 INP INN 1m
Rfirst N1 VSS 1e12
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 10 * 1e12)}
Eout OUT VSS N1 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
