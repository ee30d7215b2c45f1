* a finger with an unreadable width, written by hand for tests/extracted_model.test
.subckt hb_nmccb INP INN OUT VDD VSS
X0 xcore_d1 INP xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X1 xcore_d1 INP xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=1o l=4
.ends hb_nmccb
