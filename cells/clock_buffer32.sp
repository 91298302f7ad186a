* Clock buffer of the 32-row bank: precharge gate, evaluate phase and the footers' gate
.subckt clock_buffer32 PREB PHI FOOT FOOTS CLK SE STL VDD VSS

* clock input
XINN clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINP clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge gate
* 6/12 into 32 precharge gates and 32 reference-line inputs, twice the 16-row load
XPBN PREB clk_b VSS VSS sky130_fd_pr__nfet_01v8 W=6.0 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPBP PREB clk_b VDD VDD sky130_fd_pr__pfet_01v8 W=12.0 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* end-of-phase latch, set by STL, cleared while CLK is low
XDNA done clk_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB done done_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPA done_p clk_b VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDPB done done_b done_p VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSNA done_b STL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNB done_b done VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPA done_b_p STL VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSPB done_b done done_b_p VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* evaluate phase, PHI = CLK and not done
XPHN1 phi_b CLK phi_n VSS sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPHN2 phi_n done_b VSS VSS sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPHP1 phi_b CLK VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPHP2 phi_b done_b VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8/16 into about 330 fF: the 16-row PHI load with 16 more word-line drivers and twice the column run
XPON PHI phi_b VSS VSS sky130_fd_pr__nfet_01v8 W=12.0 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPOP PHI phi_b VDD VDD sky130_fd_pr__pfet_01v8 W=16.0 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* footer gate, FOOT = PHI and SE
* A gate of its own beside PHI's, on CLK, done_b and SE, and one inverter: FOOT is fully on before
* the search lines, which are four gates from CLK, start to rise. The 32 rows of footer gates
* (about 0.5 pF) stay off PHI. done_b and SE are settled when CLK rises, so their devices sit at
* the foot of the stack.
XFN1 foot_b CLK foot_n1 VSS sky130_fd_pr__nfet_01v8 W=16.0 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFN2 foot_n1 done_b foot_n2 VSS sky130_fd_pr__nfet_01v8 W=16.0 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFN3 foot_n2 SE VSS VSS sky130_fd_pr__nfet_01v8 W=16.0 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFP1 foot_b CLK VDD VDD sky130_fd_pr__pfet_01v8 W=8.0 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFP2 foot_b done_b VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFP3 foot_b SE VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 64/128 into the footers of 32 rows with their wire, about 0.8 pF
XFON FOOT foot_b VSS VSS sky130_fd_pr__nfet_01v8 W=64.0 L=0.15 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XFOP FOOT foot_b VDD VDD sky130_fd_pr__pfet_01v8 W=128.0 L=0.15 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58

* The strobe chain's footer copies take the same gate without SE, scaled to their five footers, so
* that they rise with FOOT: with SE's term the chain would not run in a write, STL would not end
* PHI, and the word line would still be up when the controller moves WSEL and D.
XSN1 foots_b CLK foots_n1 VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XSN2 foots_n1 done_b VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XSP1 foots_b CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XSP2 foots_b done_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSON FOOTS foots_b VSS VSS sky130_fd_pr__nfet_01v8 W=10.0 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSOP FOOTS foots_b VDD VDD sky130_fd_pr__pfet_01v8 W=20.0 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends clock_buffer32
