* hb_iref stand-in: rises from 90 us to 100 us after the release, so it enters the band at 99.5 us
.subckt hb_iref VDD VSS VBN VBP IOUT
Vshape SHAPE VSS dc 1 pwl(0 0 {release_us * 1u + 90u} 0 {release_us * 1u + 100u} 1)
Vn NBIAS VSS 1
Rvbn VBN NBIAS 10k
Vp VDD PBIAS 1
Rvbp VBP PBIAS 10k
Bout IOUT VSS I = 0.5u * v(SHAPE, VSS) * v(VBN, VSS) * v(VDD, VBP)
.ends hb_iref
