* the tail source drawn as one finger of half its width, written by hand for tests/extracted_model.test
.subckt hb_nmccb INP INN OUT VDD VSS
X0 xcore_d1 INP xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X1 xcore_d1 INP xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X2 OUT INN xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X3 OUT INN xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X4 xcore_d1 xcore_d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=16
X5 OUT xcore_d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=16
X6 xcore_tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
.ends hb_nmccb
