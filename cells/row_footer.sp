* Row footer: the NMOS shared by a row's compare stacks, from VSR to VSS
.subckt row_footer VSR FOOT VSS

* 9.6/0.18, as wide as the row's 16 search devices. On the drawn row at ss a one-bit miss crosses
* VREF 4.9 % later than on the same row with VSR on VSS; on the schematic the footer cost 5.3 % at
* 4 um and 0.8 % at 24 um. L = 0.18 because at 0.15 the device leaks about ten times more a micron.
XMF VSR FOOT VSS VSS sky130_fd_pr__nfet_01v8 W=9.6 L=0.18 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
.ends row_footer
