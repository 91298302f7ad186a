* Ten-transistor CAM cell of the bank, its compare stacks returned to the row's footer node VSR
.subckt cam10t_shared ML SL SLB WL BL BLB VSR VDD VSS

* storage, as cam10t
XMPDL VL VR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDR VR VL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPUL VL VR VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPUR VR VL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* access, as cam10t
XMAL BL WL VL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAR BLB WL VR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* compare stacks
* cam10t's sizes, so the drawn cell differs from cam10t in the search devices' source contact alone.
* Their bodies stay on VSS: with VSR a few tens of millivolts up in standby, the body effect adds
* to the stack effect.
XMDL ML VL NL VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.18 nf=1 ad=0.174 as=0.1 pd=1.78 ps=0.9
XMSL NL SLB VSR VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.18 nf=1 ad=0.1 as=0.174 pd=0.9 ps=1.78
XMDR ML VR NR VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.18 nf=1 ad=0.174 as=0.1 pd=1.78 ps=0.9
XMSR NR SL VSR VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.18 nf=1 ad=0.1 as=0.174 pd=0.9 ps=1.78
.ends cam10t_shared
