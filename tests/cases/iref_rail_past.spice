* hb_iref stand-in: a steady 0.5 uA sink with VBN held 110 mV above VDD
.subckt hb_iref VDD VSS VBN VBP IOUT
Gout IOUT VSS VDD VSS 0.1515u
Vabove VBN VDD 0.11
Rvbp VBP VDD 1meg
.ends hb_iref
