* Latch and resets of sense_amp with its sizes, the reference for the drawn latch
.subckt sense_amp_latch IN REF STB in_drain ref_drain in_out ref_out VDD VSS
XMLNI in_out ref_out in_drain VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMLNR ref_out in_out ref_drain VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMLPI in_out ref_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLPR ref_out in_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRIO in_out STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRRO ref_out STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRID in_drain STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRRD ref_drain STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp_latch
