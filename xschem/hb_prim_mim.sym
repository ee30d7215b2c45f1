v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@TA @@TB @@BOT hb_prim_mim"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -20 -40 -20 -60 {}
L 4 20 -40 20 -60 {}
L 4 0 40 0 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=TA dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=TB dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=BOT dir=inout}
T {TA} -30 -36 0 0 0.2 0.2 {}
T {TB} 10 -36 0 0 0.2 0.2 {}
T {BOT} -12 24 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
