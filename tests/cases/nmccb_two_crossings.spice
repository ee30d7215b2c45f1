* hb_nmccb stand-in: 100 dB with a pole at 10 Hz beside a path of 20 dB high-passed at 30 MHz, so the
* loop gain falls through 0 dB, dips and comes back above it
.subckt hb_nmccb INP INN OUT VDD VSS
Gfirst VSS N1 INP INN 1m
Rfirst N1 VSS 100meg
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 10 * 100meg)}
Bhigh M2 N1 V = max(min(10 * V(INP, INN), V(VDD, N1) + 0.5), -0.5 - V(N1, VSS))
Chigh M2 N2 {1 / (2 * 3.141592653589793 * 30meg * 1k)}
Rhigh N2 N1 1k
Eout OUT VSS N2 VSS 1
Isupply VDD VSS 20u
* bias lines for the benches' operating-point check
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
* rails 0.5 V outside the supply, which the ideal gain would otherwise leave in a power-up
Brails_n1 N1 VSS I = max(V(N1, VSS) - V(VDD, VSS) - 0.5, 0) + min(V(N1, VSS) + 0.5, 0)
Brails_n2 N2 VSS I = max(V(N2, VSS) - V(VDD, VSS) - 0.5, 0) + min(V(N2, VSS) + 0.5, 0)
.ends hb_nmccb
