v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@ND @@NG @@NS @@VSS @@PD @@PG @@PS @@VDD hb_prim_ring"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -60 -60 -80 -60 {}
L 4 -60 -40 -80 -40 {}
L 4 -60 -20 -80 -20 {}
L 4 -60 0 -80 0 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ND dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=NG dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=NS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=PD dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=PG dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=PS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
T {ND} -55 -66 0 0 0.2 0.2 {}
T {NG} -55 -46 0 0 0.2 0.2 {}
T {NS} -55 -26 0 0 0.2 0.2 {}
T {VSS} -55 -6 0 0 0.2 0.2 {}
T {PD} 55 -66 0 1 0.2 0.2 {}
T {PG} 55 -46 0 1 0.2 0.2 {}
T {PS} 55 -26 0 1 0.2 0.2 {}
T {VDD} 55 -6 0 1 0.2 0.2 {}
T {@symname} -60 85 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
