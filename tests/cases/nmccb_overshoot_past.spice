* hb_nmccb stand-in: 100 dB with poles at 10 Hz and 645.6 kHz, so the follower overshoots 25.20 %
.subckt hb_nmccb INP INN OUT VDD VSS
Gfirst VSS N1 INP INN 1m
Rfirst N1 VSS 100meg
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 10 * 100meg)}
Esecond M2 VSS N1 VSS 1
Rsecond M2 N2 1k
Csecond N2 VSS {1 / (2 * 3.141592653589793 * 645.6k * 1k)}
Eout OUT VSS N2 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
