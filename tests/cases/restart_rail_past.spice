* hb_iref stand-in: the reference of restart_late with VBN held 110 mV above VDD
.subckt hb_iref VDD VSS VBN VBP IOUT
Vshape SHAPE VSS dc 1 pwl(0 0 {release_us * 1u + 20u} 0 {release_us * 1u + 40u} 1)
Vabove VBN VDD 0.11
Vp VDD PBIAS 1
Rvbp VBP PBIAS 10k
Bout IOUT VSS I = 0.5u * v(SHAPE, VSS) * v(VBN, VSS) * v(VDD, VBP)
.ends hb_iref
