* hb_nmccb stand-in: as nmccb_quiet, with -3 mV of offset in series with INP
.subckt hb_nmccb INP INN OUT VDD VSS
Rinput INP VSS 1meg
Rnoise INP M1 100k
Voffset M2 M1 -3m
Gfirst VSS N1 M2 INN 1m
Rfirst N1 VSS 100meg
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 10 * 100meg)}
Eout OUT VSS N1 VSS 1
Isupply VDD VSS 20u
* bias lines for the benches' operating-point check
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
