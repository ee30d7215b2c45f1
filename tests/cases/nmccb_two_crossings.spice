* hb_nmccb stand-in: 100 dB with a pole at 10 Hz beside a path of 20 dB high-passed at 30 MHz, so the
* loop gain falls through 0 dB, dips and comes back above it
.subckt hb_nmccb INP INN OUT VDD VSS
Gfirst VSS N1 INP INN 1m
Rfirst N1 VSS 100meg
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 10 * 100meg)}
Ehigh M2 N1 INP INN 10
Chigh M2 N2 {1 / (2 * 3.141592653589793 * 30meg * 1k)}
Rhigh N2 N1 1k
Eout OUT VSS N2 VSS 1
Isupply VDD VSS 20u
* bias lines for the benches' operating-point check
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
