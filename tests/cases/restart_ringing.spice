* hb_iref stand-in: inside the band as soon as it is released, then out above it, in, out below
* it, and in for good 30 us after the release
.subckt hb_iref VDD VSS VBN VBP IOUT
Vshape SHAPE VSS dc 1 pwl(0 1 {release_us * 1u + 10u} 1 {release_us * 1u + 15u} 1.1
+ {release_us * 1u + 25u} 0.9 {release_us * 1u + 35u} 1)
Vn NBIAS VSS 1
Rvbn VBN NBIAS 10k
Vp VDD PBIAS 1
Rvbp VBP PBIAS 10k
Bout IOUT VSS I = 0.5u * v(SHAPE, VSS) * v(VBN, VSS) * v(VDD, VBP)
.ends hb_iref
