* hb_nmccb stand-in: the nmccb_slew_rise integrator following INP with 10 mV of offset and a gain of
* 0.999 about half the supply, so OUT ends the rising edge 9.5 mV and the falling edge 10.5 mV above INP
.subckt hb_nmccb INP INN OUT VDD VSS
Bshift M1 VSS V = 0.999 * v(INP, VSS) + 0.0005 * v(VDD, VSS) + 10m
Bfirst VSS N1 I = min(max(6.283u * v(M1, INN), -0.3u), 0.5u)
Rfirst N1 VSS 1t
Cfirst N1 VSS 1p
Eout OUT VSS N1 VSS 1
Isupply VDD VSS 20u
* bias lines for the benches' operating-point check
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
