* hb_nmccb stand-in: the nmccb_slew_rise integrator charged with at most 16.4917 nA, so its rising
* edge climbs 0.9895 V in 60 us and ends 10.5 mV short of INP
.subckt hb_nmccb INP INN OUT VDD VSS
Bfirst VSS N1 I = min(max(6.283u * v(INP, INN), -0.3u), 16.4917n)
Rfirst N1 VSS 1t
Cfirst N1 VSS 1p
Eout OUT VSS N1 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
