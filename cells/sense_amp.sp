* StrongARM sense amplifier with NAND set-reset latch
.subckt sense_amp OUT IN REF STB VDD VSS

* input pair
XMIN in_drain IN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/0.15: Vt sigma 4.5 mV each toward the 8 mV offset target, short L for speed at 0.8 V common mode
XMREF ref_drain REF tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as XMIN

* clocked tail
XMTAIL tail STB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* W=6: holds the tail within 20 mV of ground, so the pair sets the speed

* Kick compensation. When the strobe rises the tail falls from about VDD - Vth and pulls both
* floating lines down through the pair, which leaves the conducting device little overdrive at
* 0.5 x VDD and -40 C. Equal MIM capacitors from the strobe give back a like charge on both inputs.
XCCI IN STB sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
* 1.96x1.96 um, about 7.7 fF: first sized on a 60 fF match line, then scaled with the drawn
* line's 82 fF near VREF, which gives back the decision time at 1.60 V, -40 C
XCCR REF STB sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
* same as XCCI

* cross-coupled latch
XMLNI in_out ref_out in_drain VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* W=0.75: fastest regeneration at 1.60 V, -40 C, wider loads the drains more than it helps
XMLNR ref_out in_out ref_drain VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* same as XMLNI
XMLPI in_out ref_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: the losing side only needs holding high, less load on the outputs
XMLPR ref_out in_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as XMLPI

* reset
XMRIO in_out STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* W=0.6: output back at VDD within 100 ps of the strobe falling
XMRRO ref_out STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* same as XMRIO
XMRID in_drain STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: light drain nodes for speed
XMRRD ref_drain STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as XMRID

* Set-reset latch. The latch output drives the lower device of each NAND stack, so its load
* is the same whichever state the latch holds. With the input on the upper device the load
* followed the stored answer and gave 24 mV of hysteresis at 1.95 V, 105 C.
XMSP1 OUT in_out VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* W=1.5 against the 0.42 stack: trips early on a falling latch output, before reset at 1.60 V
XMSP2 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: holding device
XMSN1 OUT OUTB set_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: see XMSP1
XMSN2 set_mid in_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as XMSN1
XMRP1 OUTB ref_out VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* mirror of XMSP1, equal load on both latch outputs
XMRP2 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as XMSP2
XMRN1 OUTB OUT reset_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as XMSN1
XMRN2 reset_mid ref_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as XMSN1
.ends sense_amp
