* hb_iref stand-in: 0.5 uA at the op, but once held it never starts and leaks 1.65 pA
.subckt hb_iref VDD VSS VBN VBP IOUT
Vshape SHAPE VSS dc 1 pwl(0 0 1 0)
Vn NBIAS VSS 1
Rvbn VBN NBIAS 10k
Vp VDD PBIAS 1
Rvbp VBP PBIAS 10k
Bout IOUT VSS I = 0.5u * v(SHAPE, VSS) * v(VBN, VSS) * v(VDD, VBP)
Rleak IOUT VSS 1T
.ends hb_iref
