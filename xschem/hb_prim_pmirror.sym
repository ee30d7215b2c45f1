v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@IN @@OUT @@NX @@VDD hb_prim_pmirror"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -60 0 -80 0 {}
L 4 60 0 80 0 {}
L 4 -20 -40 -20 -60 {}
L 4 20 -40 20 -60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=NX dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
T {IN} -55 -6 0 0 0.2 0.2 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {NX} -30 -34 0 0 0.2 0.2 {}
T {VDD} 12 -34 0 0 0.2 0.2 {}
T {@symname} -60 45 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
