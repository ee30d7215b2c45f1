v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@IN @@OUT @@VSS hb_prim_mirror"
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
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {IN} -55 -6 0 0 0.2 0.2 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {VSS} -12 24 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
