* hb_prim_mim stand-in: groups of 1 pF and 2.968 pF, a group ratio 1.067 % under 3
.subckt hb_prim_mim TA TB BOT
Cta TA BOT 1p
Ctb TB BOT 2.968p
.ends hb_prim_mim
