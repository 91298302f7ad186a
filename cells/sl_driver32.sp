* Search-line driver of the 32-row bank, one column
.subckt sl_driver32 SL SLB K SE PHI VDD VSS

* key inverter
XMKN KB K VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP KB K VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SL = PHI & SE & K
* NAND3 stack at 2.0, so its fall into the doubled output stage stays near the 16-row driver's
XMAN1 SLN PHI NA1 VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.32 pd=4.58 ps=2.32
XMAN2 NA1 SE NA2 VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.32 as=0.32 pd=2.32 ps=2.32
XMAN3 NA2 K VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.32 as=0.58 pd=2.32 ps=4.58
XMAP1 SLN PHI VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP2 SLN SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP3 SLN K VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output 3/6 into about 70 fF, 32 gates and 160 um of wire, twice the 16-row column
XMON SL SLN VSS VSS sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOP SL SLN VDD VDD sky130_fd_pr__pfet_01v8 W=6.0 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* SLB = PHI & SE & ~K
XMBN1 SLBN PHI NB1 VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.32 pd=4.58 ps=2.32
XMBN2 NB1 SE NB2 VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.32 as=0.32 pd=2.32 ps=2.32
XMBN3 NB2 KB VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.32 as=0.58 pd=2.32 ps=4.58
XMBP1 SLBN PHI VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP2 SLBN SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP3 SLBN KB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBON SLB SLBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBOP SLB SLBN VDD VDD sky130_fd_pr__pfet_01v8 W=6.0 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends sl_driver32
