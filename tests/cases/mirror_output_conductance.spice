* hb_prim_mirror stand-in: exact 1:4 mirror with an output resistor of 25 times the input one
.subckt hb_prim_mirror IN OUT VSS
Vsense IN diode 0
Rdiode diode VSS 100k
Fout OUT VSS Vsense 4
Rout OUT VSS 2.5meg
.ends hb_prim_mirror
