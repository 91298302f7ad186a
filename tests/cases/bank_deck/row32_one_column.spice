* A one-column extraction of the bank's row, written for tests/test_bank_deck.py in the form that Magic writes
.subckt dabtag_row32 MN MT ML WL SL0 SLB0 BL0 BLB0 VREF STN STL PREB FOOT VSR VDD VSS
X1 ML xc0_vl xc0_nl VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18
X2 xc0_nl SLB0 VSR VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18
X3 ML xc0_vr xc0_nr VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18
X4 VSR SL0 xc0_nr VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18
X5 VDD PREB ML VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X6 VREF PREB rl VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 VSR FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18
C0 ML VSS 1e-15
.ends
