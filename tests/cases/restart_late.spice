* hb_iref stand-in: rises from 20 us to 40 us after the release, so it enters the band at 39 us
* Its current is 0.5 uA times the shape and the volts on each line, which its own 1 V sources
* set through 10 kOhm when free, and the holds pull to about 0.1 mV.
.subckt hb_iref VDD VSS VBN VBP IOUT
Vshape SHAPE VSS dc 1 pwl(0 0 {release_us * 1u + 20u} 0 {release_us * 1u + 40u} 1)
Vn NBIAS VSS 1
Rvbn VBN NBIAS 10k
Vp VDD PBIAS 1
Rvbp VBP PBIAS 10k
Bout IOUT VSS I = 0.5u * v(SHAPE, VSS) * v(VBN, VSS) * v(VDD, VBP)
.ends hb_iref
