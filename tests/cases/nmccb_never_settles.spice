* hb_nmccb stand-in: 100 dB with one pole, and a closed-loop time constant of 20 us
.subckt hb_nmccb INP INN OUT VDD VSS
Gfirst VSS N1 INP INN 1m
Rfirst N1 VSS 100meg
Cfirst N1 VSS 20n
Eout OUT VSS N1 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
