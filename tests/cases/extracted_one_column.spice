* A one-column extraction written for tests/test_extracted.py, in the form that Magic writes:
* the four compare-stack devices of xc0, the cell's pull-up on the same nets as a stack device's
* gate, and a capacitor.
.subckt dabtag_row ML SL0 SLB0 VDD VSS
X0 xc0_vl xc0_vr VDD VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.01 as=0.12 ps=1.41 w=0.42 l=0.25
X1 ML xc0_vl xc0_nl VSS sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.87 as=0.08 ps=0.87 w=0.6 l=0.18
X2 xc0_nl SLB0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.87 as=0.17 ps=1.78 w=0.6 l=0.18
X3 xc0_nr xc0_vr ML VSS sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.87 as=0.08 ps=0.87 w=0.6 l=0.18
X4 VSS SL0 xc0_nr VSS sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.78 as=0.08 ps=0.87 w=0.6 l=0.18
C0 ML VSS 1.2e-15
.ends
