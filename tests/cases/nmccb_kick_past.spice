* hb_nmccb stand-in: the follower of nmccb_quiet with an inner node that is kicked 2.01 V below VSS
* from 50 us to 51 us of any transient and sits at 0 V in an op
.subckt hb_nmccb INP INN OUT VDD VSS
Voffset M2 INP 2m
Gfirst VSS N1 M2 INN 1m
Rfirst N1 VSS 100meg
Cfirst N1 VSS {1 / (2 * 3.141592653589793 * 10 * 100meg)}
Eout OUT VSS N1 VSS 1
Vkick KICK VSS pwl(0 0 50u 0 50.1u -2.01 51u -2.01 51.1u 0)
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
