* Input pair and tail of sense_amp with its sizes, the reference for the drawn pair
.subckt sense_amp_pair IN REF STB in_drain ref_drain VDD VSS
XMIN in_drain IN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMREF ref_drain REF tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTAIL tail STB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends sense_amp_pair
