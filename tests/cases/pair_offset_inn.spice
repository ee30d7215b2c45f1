* hb_prim_pair stand-in: behavioural PMOS pair whose INN side has a threshold 3 mV higher
.subckt hb_prim_pair INP INN DP DN TAIL VDD
.func softplus(u) {max(u, 0) + ln(1 + exp(-abs(u)))}
Bp TAIL DP I = 2u * pow(softplus((v(TAIL, INP) - 0.800) / 0.07), 2)
Bn TAIL DN I = 2u * pow(softplus((v(TAIL, INN) - 0.803) / 0.07), 2)
.ends hb_prim_pair
