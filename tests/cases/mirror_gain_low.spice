* hb_prim_mirror stand-in: ideal 1:3.958 mirror, just past -1 %
.subckt hb_prim_mirror IN OUT VSS
Vsense IN diode 0
Rdiode diode VSS 100k
Fout OUT VSS Vsense 3.958
.ends hb_prim_mirror
