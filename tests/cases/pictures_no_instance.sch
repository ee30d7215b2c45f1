v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {only a note} 0 0 0 0 0.4 0.4 {}
