* three fingers of one device, drawn with shared diffusion and written both ways round,
* a single device and a capacitor; written for tests/test_merge_fingers.py
.subckt part A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.1 ps=1.0 w=1.2 l=0.18
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0 ps=0 w=1.2 l=0.18
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.2 ps=1.5 w=1.2 l=0.18
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.3 ps=2.0 w=0.6 l=0.18
C0 A VSS 1.5e-16
.ends part
