* hb_nmccb stand-in: 120 dB with poles at 632.359 Hz and 8.80764 kHz, so the follower rings at
* 2.36 MHz with a damping ratio of 0.002
.subckt hb_nmccb INP INN OUT VDD VSS
Gfirst VSS N1 INP INN 1m
Rfirst N1 VSS 1g
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 632.3594 * 1g)}
Esecond M2 VSS N1 VSS 1
Rsecond M2 N2 1k
Csecond N2 VSS {1 / (2 * 3.141592653589793 * 8807.641 * 1k)}
Eout OUT VSS N2 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
