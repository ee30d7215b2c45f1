* hb_iref stand-in: the reference of startup_late with VBN held 110 mV above VDD
.subckt hb_iref VDD VSS VBN VBP IOUT
Vshape SHAPE VSS dc 1 pwl(0 0 {0.9 * ramp_us * 1u + 20u} 0 {0.9 * ramp_us * 1u + 40u} 1)
Gout IOUT VSS SHAPE VSS 0.5u
Vabove VBN VDD 0.11
Rvbp VBP VDD 1meg
.ends hb_iref
