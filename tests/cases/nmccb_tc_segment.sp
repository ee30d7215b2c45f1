XR1 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=20 mult=1 m=1
V1 a 0 1m
.control
set num_threads=1
op
let resistance = 1m / -i(V1)
print resistance
.endc
.end
