* hb_prim_mim stand-in: groups of 1 pF and 3.032 pF
.subckt hb_prim_mim TA TB BOT
Cta TA BOT 1p
Ctb TB BOT 3.032p
.ends hb_prim_mim
