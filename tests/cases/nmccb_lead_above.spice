* hb_nmccb stand-in: 20 dB with a pole at 1 MHz and a right-half-plane pole at 0.97 MHz
.subckt hb_nmccb INP INN OUT VDD VSS
Gfirst VSS N1 INP INN 1m
Rfirst N1 VSS 10k
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 1meg * 10k)}
Esecond M2 VSS N1 VSS 1
* a negative resistor puts the second pole in the right half-plane
Rsecond M2 N2 -1k
Csecond N2 VSS {1 / (2 * 3.141592653589793 * 0.97meg * 1k)}
Eout OUT VSS N2 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
* rails 0.5 V outside the supply, which the ideal gain would otherwise leave in a power-up
Brails_n1 N1 VSS I = max(V(N1, VSS) - V(VDD, VSS) - 0.5, 0) + min(V(N1, VSS) + 0.5, 0)
Brails_n2 N2 VSS I = max(V(N2, VSS) - V(VDD, VSS) - 0.5, 0) + min(V(N2, VSS) + 0.5, 0)
.ends hb_nmccb
