v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@INP @@INN @@DP @@DN @@TAIL @@VDD hb_prim_pair"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -60 -20 -80 -20 {}
L 4 -60 20 -80 20 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 -20 -40 -20 -60 {}
L 4 20 -40 20 -60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=DP dir=out}
B 5 17.5 57.5 22.5 62.5 {name=DN dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=TAIL dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
T {INP} -55 -26 0 0 0.2 0.2 {}
T {INN} -55 14 0 0 0.2 0.2 {}
T {DP} -32 24 0 0 0.2 0.2 {}
T {DN} 8 24 0 0 0.2 0.2 {}
T {TAIL} -30 -36 0 0 0.2 0.2 {}
T {VDD} 10 -36 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
