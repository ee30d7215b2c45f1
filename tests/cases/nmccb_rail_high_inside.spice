* hb_nmccb stand-in: the follower of nmccb_quiet with an inner node 79 mV above VDD with INP at
* half the supply, rising twice as fast as INP, so 99 mV above it with INP 10 mV higher
.subckt hb_nmccb INP INN OUT VDD VSS
Voffset M2 INP 2m
Gfirst VSS N1 M2 INN 1m
Rfirst N1 VSS 100meg
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 10 * 100meg)}
Eout OUT VSS N1 VSS 1
Babove ABOVE VSS V = V(VDD) + 0.079 + 2 * (V(INP) - V(VDD) / 2)
Rabove ABOVE VSS 1meg
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
