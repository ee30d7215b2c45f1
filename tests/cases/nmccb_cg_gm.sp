* M8 of hb_nmccb_core alone at the tt op of the loop bench: drain 0.711 V, gate 0.919 V, source 0.174 V
XM8 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=1 m=2 mult=2
Vd d 0 0.7108
Vg g 0 0.9192
Vs s 0 0.1744
.control
set num_threads=1
op
let gm_cg = @m.xm8.msky130_fd_pr__nfet_g5v0d10v5[gm]
print gm_cg
dc Vg 0.9182 0.9202 0.001
let slope = (i(Vd)[0] - i(Vd)[2]) / 2m
print slope
.endc
.end
