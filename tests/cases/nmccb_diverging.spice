* hb_nmccb stand-in: 100 dB with a pole at 10 Hz and two at 300 kHz, so the follower diverges
.subckt hb_nmccb INP INN OUT VDD VSS
Gfirst VSS N1 INP INN 1m
Rfirst N1 VSS 100meg
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 10 * 100meg)}
Esecond M2 VSS N1 VSS 1
Rsecond M2 N2 1k
Csecond N2 VSS {1 / (2 * 3.141592653589793 * 300k * 1k)}
Ethird M3 VSS N2 VSS 1
Rthird M3 N3 1k
Cthird N3 VSS {1 / (2 * 3.141592653589793 * 300k * 1k)}
Eout OUT VSS N3 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
* rails 0.5 V outside the supply, which the ideal gain would otherwise leave in a power-up
Brails_n1 N1 VSS I = max(V(N1, VSS) - V(VDD, VSS) - 0.5, 0) + min(V(N1, VSS) + 0.5, 0)
.ends hb_nmccb
