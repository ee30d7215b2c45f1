* hb_nmccb stand-in: an integrator whose 1 pF is charged with at most 0.3 uA and discharged with at
* most 0.5 uA, so it slews at 0.3 V/us up and 0.5 V/us down
.subckt hb_nmccb INP INN OUT VDD VSS
Bfirst VSS N1 I = min(max(6.283u * v(INP, INN), -0.5u), 0.3u)
Rfirst N1 VSS 1t
Cfirst N1 VSS 1p
Eout OUT VSS N1 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
