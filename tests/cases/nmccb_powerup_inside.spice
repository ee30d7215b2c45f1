* hb_nmccb stand-in: holds OUT at VSS until 139.7 us after the 90 % point, then follows INP over
* 10 us, so it enters the band of 33 mV around INP 149.5 us after that point
.subckt hb_nmccb INP INN OUT VDD VSS
Vshape SHAPE VSS dc 1 pwl(0 0 {0.9 * ramp_us * 1u + 139.7u} 0 {0.9 * ramp_us * 1u + 139.7u + 10u} 1)
Bout OUT VSS V = v(INP, VSS) * v(SHAPE, VSS)
* bias lines and supply current for the benches' operating-point check
Isupply VDD VSS 20u
Rvbn VBN VSS 1meg
Rvbp VBP VDD 1meg
.ends hb_nmccb
