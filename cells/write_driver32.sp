* Write driver of the 32-row bank, one column
.subckt write_driver32 BL BLB D WE PHI VDD VSS

* enable and data inverters
XMEN1 ENB WE NE VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.15 pd=2.26 ps=1.2
XMEN2 NE PHI VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.15 as=0.2436 pd=1.2 ps=2.26
XMEP1 ENB WE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEP2 ENB PHI VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN EN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIP EN ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDN DB D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP DB D VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BL = ~(EN & DB): low only while writing a 0
XMAN1 BLN EN NA VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.18 pd=2.58 ps=1.4
XMAN2 NA DB VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.18 as=0.29 pd=1.4 ps=2.58
XMAP1 BLN EN VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP2 BLN DB VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAI1N BLD BLN VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAI1P BLD BLN VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output 12/8: a block write flips 32 cells of the column at once, twice the 16-row driver's current
XMAON BL BLD VSS VSS sky130_fd_pr__nfet_01v8 W=12.0 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMAOP BL BLD VDD VDD sky130_fd_pr__pfet_01v8 W=8.0 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BLB = ~(EN & D)
XMBN1 BLBN EN NB VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.18 pd=2.58 ps=1.4
XMBN2 NB D VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.18 as=0.29 pd=1.4 ps=2.58
XMBP1 BLBN EN VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 BLBN D VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBI1N BLBD BLBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBI1P BLBD BLBN VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBON BLB BLBD VSS VSS sky130_fd_pr__nfet_01v8 W=12.0 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMBOP BLB BLBD VDD VDD sky130_fd_pr__pfet_01v8 W=8.0 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends write_driver32
