* hb_nmccb stand-in: the nmccb_slew_rise integrator charged with at most 0.04 uA, so it slews at
* 0.04 V/us up and 0.3 V/us down, and OUT enters the 10 mV band of the rising edge 24.75 us after it
.subckt hb_nmccb INP INN OUT VDD VSS
Bfirst VSS N1 I = min(max(6.283u * v(INP, INN), -0.3u), 0.04u)
Rfirst N1 VSS 1t
Cfirst N1 VSS 1p
Eout OUT VSS N1 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
