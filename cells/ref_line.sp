* Reference line of one row
.subckt ref_line RL VREF PREB VDD VSS

* transmission gate to VREF, on while PREB is low
XTGP RL PREB VREF VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.0/0.15 each: both devices are near threshold at 0.5 x VDD and -40 C, and RL must settle
* within 5 mV of VREF in a 5 ns precharge after a decision has kicked it
XTGN RL pre VREF VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPREN pre PREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPREP pre PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRBN pre_b pre VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRBP pre_b pre VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The PMOS turns off first and VREF takes its charge through the NMOS. The NMOS turns off
* last, so its channel and overlap charge would stay on RL: a dummy with both sides on RL,
* switched the other way, takes it back. At half the NMOS width it overshot by 4 to 7 mV,
* because the NMOS turns off slowly and returns part of its charge to VREF.
XDUM RL pre_b RL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* copies of the matching cells, lumped
* On data devices, as the cells' 0.6/0.18 with gate at VDD. Below VDD - Vth their channel and
* inner node join the line, as they join a matching ML. 14 rather than 16: the transmission
* gate and its dummy make up the rest, and C_RL then lies within 6% of C_ML at every corner.
XDON RL VDD inner VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.18 ad=2.436 as=1.4 pd=24.92 ps=12.6
* Off search devices under them. The far side goes back to the inner node rather than to VSS,
* so the line does not leak as ML does.
XSOFF inner VSS inner VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.18 ad=1.4 as=1.4 pd=12.6 ps=12.6
* Off data devices with both sides on RL, for the same reason: 4.8 um on two sides gives the
* overlap and junction of the cells' 9.6 um on one side.
XDOFF RL VSS RL VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=14.24 ps=14.24
.ends ref_line
