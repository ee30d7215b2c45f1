* hb_nmccb stand-in: 120 dB with poles at 632.359 Hz and 8.80764 kHz, so the follower rings at
* 2.36 MHz with a damping ratio of 0.002
.subckt hb_nmccb INP INN OUT VDD VSS
Gfirst VSS N1 INP INN 10u
Rfirst N1 VSS 1g
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 632.3594 * 1g)}
Gsecond VSS N2 N1 VSS 0.1
Rsecond N2 VSS 1k
Csecond N2 VSS {1 / (2 * 3.141592653589793 * 8807.641 * 1k)}
Eout OUT VSS N2 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
* rails 0.5 V outside the supply, which the ideal gain would otherwise leave in a power-up
Brails_n1 N1 VSS I = max(V(N1, VSS) - V(VDD, VSS) - 0.5, 0) + min(V(N1, VSS) + 0.5, 0)
Brails_n2 N2 VSS I = max(V(N2, VSS) - V(VDD, VSS) - 0.5, 0) + min(V(N2, VSS) + 0.5, 0)
.ends hb_nmccb
