v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {left of and above the resistor,
on two lines} -400 -300 0 0 0.4 0.4 {}
T {far right of the resistor} 1600 0 0 0 0.4 0.4 {}
N 0 30 0 50 {lab=GND}
C {devices/res.sym} 0 0 0 0 {name=R1 value=1k}
C {devices/gnd.sym} 0 50 0 0 {name=l1 lab=GND}
