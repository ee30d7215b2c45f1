* hb_prim_mim stand-in: groups of 1 pF and 3.032 pF with plate capacitance to ground and between the tops
.subckt hb_prim_mim TA TB BOT
Cta TA BOT 1p
Ctb TB BOT 3.032p
Cta_ground TA 0 0.4p
Ctb_ground TB 0 0.7p
Ctop TA TB 0.2p
Cbot_ground BOT 0 2p
.ends hb_prim_mim
