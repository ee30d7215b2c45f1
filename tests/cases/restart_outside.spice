* hb_iref stand-in: in the band just after the release, then falls to 0.4 uA from 150 us after
* it and stays there
.subckt hb_iref VDD VSS VBN VBP IOUT
Vshape SHAPE VSS dc 1 pwl(0 1 {release_us * 1u + 150u} 1 {release_us * 1u + 160u} 0.8)
Vn NBIAS VSS 1
Rvbn VBN NBIAS 10k
Vp VDD PBIAS 1
Rvbp VBP PBIAS 10k
Bout IOUT VSS I = 0.5u * v(SHAPE, VSS) * v(VBN, VSS) * v(VDD, VBP)
.ends hb_iref
