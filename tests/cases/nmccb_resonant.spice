* hb_nmccb stand-in: 100 dB with a pole at 10 Hz and a pole pair at 3 MHz with a Q of 10
.subckt hb_nmccb INP INN OUT VDD VSS
Gfirst VSS N1 INP INN 1m
Rfirst N1 VSS 100meg
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 10 * 100meg)}
Esecond M2 VSS N1 VSS 1
Rseries M2 M3 {1 / (2 * 3.141592653589793 * 3meg * 10 * 1n)}
Lseries M3 N2 {1 / ((2 * 3.141592653589793 * 3meg) ^ 2 * 1n)}
Cshunt N2 VSS 1n
Eout OUT VSS N2 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
* rails 0.5 V outside the supply, which the ideal gain would otherwise leave in a power-up
Brails_n1 N1 VSS I = max(V(N1, VSS) - V(VDD, VSS) - 0.5, 0) + min(V(N1, VSS) + 0.5, 0)
Brails_n2 N2 VSS I = max(V(N2, VSS) - V(VDD, VSS) - 0.5, 0) + min(V(N2, VSS) + 0.5, 0)
.ends hb_nmccb
