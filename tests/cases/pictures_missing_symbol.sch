v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/nokit_res.sym} 0 0 0 0 {name=R1 value=1k}
C {devices/gnd.sym} 0 50 0 0 {name=l1 lab=GND}
