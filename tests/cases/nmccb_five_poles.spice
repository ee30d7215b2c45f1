* hb_nmccb stand-in: 60 dB with five poles at 100 kHz, so the loop phase passes -360 degrees before
* the crossing
.subckt hb_nmccb INP INN OUT VDD VSS
Gfirst VSS N1 INP INN 1m
Rfirst N1 VSS 1meg
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 100k * 1meg)}
Esecond M2 VSS N1 VSS 1
Rsecond M2 N2 1k
Csecond N2 VSS {1 / (2 * 3.141592653589793 * 100k * 1k)}
Ethird M3 VSS N2 VSS 1
Rthird M3 N3 1k
Cthird N3 VSS {1 / (2 * 3.141592653589793 * 100k * 1k)}
Efourth M4 VSS N3 VSS 1
Rfourth M4 N4 1k
Cfourth N4 VSS {1 / (2 * 3.141592653589793 * 100k * 1k)}
Efifth M5 VSS N4 VSS 1
Rfifth M5 N5 1k
Cfifth N5 VSS {1 / (2 * 3.141592653589793 * 100k * 1k)}
Eout OUT VSS N5 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
* rails 0.5 V outside the supply, which the ideal gain would otherwise leave in a power-up
Brails_n1 N1 VSS I = max(V(N1, VSS) - V(VDD, VSS) - 0.5, 0) + min(V(N1, VSS) + 0.5, 0)
.ends hb_nmccb
