* hb_nmccb stand-in: OUT follows INP through one pole of 2.160 us, plus a drift that the op does
* not have. The transient starts 210.89 uV below the op, holds for 0.1 us and decays with 0.3 us,
* so it is 10.5 uV below the op at 1 us.
.subckt hb_nmccb INP INN OUT VDD VSS
Rlag INP N1 1k
Clag N1 VSS 2.16n
Vdrift N2 N1 dc 0 exp(-210.89u 0 0.1u 0.3u 1 1)
Eout OUT VSS N2 VSS 1
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
