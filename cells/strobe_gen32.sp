* Strobe generator of the 32-row bank: match-line copies on footer copies, started by PHI

* One copy: precharge, cell stack and detector. The load on NODE is placed by the instance.
.subckt strobe_stage32 TAP NODE START START_B VSR VDD VSS

* precharge as ml_precharge
XPRE NODE START VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stack as the cell's, data device on
XSD NODE VDD stack VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.1 pd=1.78 ps=0.9
XSS stack START VSR VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.1 as=0.174 pd=0.9 ps=1.78

* Ratioed detector: a 2/0.15 NMOS on the node against a load that is on only while the stage
* evaluates. It trips below VDD/2, some tens of picoseconds after the node passes it. A CMOS
* inverter is near threshold at mid-rail at 1.60 V, -40 C, and a comparator against VDD/2 took
* 260 ps there.
XDETN rise NODE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The PMOS alone made the trip follow the N to P ratio: tT came at 1.02 x the crossing with the
* fast PMOS and at 1.12 with the slow one. The NMOS pull-up beside it carries most of the load
* current near the trip, so the trip follows the NMOS, while the PMOS takes the output to VDD.
XDETP rise START_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDETU VDD START rise VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffers: one light gate on the detector, the tap drives the next stage and the pulse gates
XB1N rise_b rise VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P rise_b rise VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2N TAP rise_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB2P TAP rise_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends strobe_stage32

* Lumped matching-cell copies on each stage node, each with its share of the bank row's drawn
* match line: 31.5 fF over 16 cells in its extraction, 1.97 fF a cell. Every stack, and the pulse
* width stacks, return through a copy of the row's footer gated as FOOT is, and the stages start from
* PHI, the edge that starts the search lines. Started from a copy of a search line, stage T came
* 1.2 x the crossing late even with 5 cells, because its detector and the strobe drivers add some
* 0.3 ns that the row does not have. From PHI, 6 cells put tT at 1.04 to 1.19 x the nominal crossing
* at the amplifier's sampling instant over the five corners (bank strobe bench, extracted row),
* with the +150 mV row flagged at each. 31 on stage N and 36 on stage L keep tL at 1.55 to 1.66 x tN.
.subckt strobe_gen32 STN STL START TEST FOOT VDD VSS cells_t=6 cells_n=31 cells_l=36 wire=1.97f

* evaluate signals for the detector loads
* 0.42/0.84: each drives one or two 1/0.15 loads
XCKIN start_b START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKIP start_b START VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTNIN tap_n_b tap_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNIP tap_n_b tap_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage T, a match-line copy started by PHI
XT tap_t node_t START start_b vsr_t VDD VSS strobe_stage32
XTF vsr_t FOOT VSS row_footer
* matching cells, lumped: data device on over an off search device, and the off data device
XTDON node_t VDD t_inner VSS sky130_fd_pr__nfet_01v8 w={0.6*cells_t} l=0.18 ad={0.174*cells_t} as={0.1*cells_t} pd={1.78*cells_t} ps={0.9*cells_t}
XTSOFF t_inner VSS vsr_t VSS sky130_fd_pr__nfet_01v8 w={0.6*cells_t} l=0.18 ad={0.1*cells_t} as={0.174*cells_t} pd={0.9*cells_t} ps={1.78*cells_t}
XTDOFF node_t VSS t_off VSS sky130_fd_pr__nfet_01v8 w={0.6*cells_t} l=0.18 ad={0.174*cells_t} as={0.1*cells_t} pd={1.78*cells_t} ps={0.9*cells_t}
XTSON t_off VDD vsr_t VSS sky130_fd_pr__nfet_01v8 w={0.6*cells_t} l=0.18 ad={0.1*cells_t} as={0.174*cells_t} pd={0.9*cells_t} ps={1.78*cells_t}
CTW node_t VSS {wire*cells_t}
* an amplifier input, over its off 6/0.15 tail
XTIN VDD node_t t_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTTAIL t_tail VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Stage N, also started by PHI, so that the guard band tN - tT is a fraction of the crossing
* as the budget asks.
XN tap_n node_n START start_b vsr_n VDD VSS strobe_stage32
XNF vsr_n FOOT VSS row_footer
XNDON node_n VDD n_inner VSS sky130_fd_pr__nfet_01v8 w={0.6*cells_n} l=0.18 ad={0.174*cells_n} as={0.1*cells_n} pd={1.78*cells_n} ps={0.9*cells_n}
XNSOFF n_inner VSS vsr_n VSS sky130_fd_pr__nfet_01v8 w={0.6*cells_n} l=0.18 ad={0.1*cells_n} as={0.174*cells_n} pd={0.9*cells_n} ps={1.78*cells_n}
XNDOFF node_n VSS n_off VSS sky130_fd_pr__nfet_01v8 w={0.6*cells_n} l=0.18 ad={0.174*cells_n} as={0.1*cells_n} pd={1.78*cells_n} ps={0.9*cells_n}
XNSON n_off VDD vsr_n VSS sky130_fd_pr__nfet_01v8 w={0.6*cells_n} l=0.18 ad={0.1*cells_n} as={0.174*cells_n} pd={0.9*cells_n} ps={1.78*cells_n}
CNW node_n VSS {wire*cells_n}
XNIN VDD node_n n_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTAIL n_tail VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* stage L, late strobe, started by tap_n
XL tap_l node_l tap_n tap_n_b vsr_l VDD VSS strobe_stage32
XLF vsr_l FOOT VSS row_footer
XLDON node_l VDD l_inner VSS sky130_fd_pr__nfet_01v8 w={0.6*cells_l} l=0.18 ad={0.174*cells_l} as={0.1*cells_l} pd={1.78*cells_l} ps={0.9*cells_l}
XLSOFF l_inner VSS vsr_l VSS sky130_fd_pr__nfet_01v8 w={0.6*cells_l} l=0.18 ad={0.1*cells_l} as={0.174*cells_l} pd={0.9*cells_l} ps={1.78*cells_l}
XLDOFF node_l VSS l_off VSS sky130_fd_pr__nfet_01v8 w={0.6*cells_l} l=0.18 ad={0.174*cells_l} as={0.1*cells_l} pd={1.78*cells_l} ps={0.9*cells_l}
XLSON l_off VDD vsr_l VSS sky130_fd_pr__nfet_01v8 w={0.6*cells_l} l=0.18 ad={0.1*cells_l} as={0.174*cells_l} pd={0.9*cells_l} ps={1.78*cells_l}
CLW node_l VSS {wire*cells_l}

* tap select: STN starts from tap_t with TEST high, else from tap_n
* 0.84 NMOS and 1.68 PMOS: each drives one width stage, off the strobe path
XTIVN test_b TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIVP test_b TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNA sel_n_b TEST sel_n_a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNB sel_n_a tap_t VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNC sel_n_b test_b sel_n_c VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSND sel_n_c tap_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSPA sel_n_b TEST sel_n_p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSPB sel_n_b tap_t sel_n_p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSPC sel_n_p test_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSPD sel_n_p tap_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSELN sel_n sel_n_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSELP sel_n sel_n_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* STL select path with its inputs tied, for the same delay
XSLA sel_l_b tap_l sel_l_a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSLB sel_l_a VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSLP sel_l_b tap_l VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSLQ sel_l_b VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSELLN sel_l sel_l_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSELLP sel_l sel_l_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* STN pulse width
XWNPRE width_n sel_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack copy, so the width follows the match-line speed
XWNSD width_n VDD wn_stack VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.1 pd=1.78 ps=0.9
XWNSS wn_stack sel_n vsr_wn VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.1 as=0.174 pd=0.9 ps=1.78
* 1.3/2.0 gate capacitor: about 530 ps at ss and 310 ps at ff. On the drawn row a near miss at tT
* takes some 490 ps to reach the set-reset latch at 1.60 V, -40 C.
XWNF vsr_wn FOOT VSS row_footer
XWNC VSS width_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=2.0 ad=0.377 as=0.377 pd=3.18 ps=3.18
XWNDN end_n width_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNDP end_n width_n VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.76 ps=10.76
XWNIN end_n_b end_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWNIP end_n_b end_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stn_b = not (end_n_b and ((TEST and tap_t) or (test_b and tap_n))), one gate after the tap
XWNG1 stn_b end_n_b wn_g1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNG2 wn_g1 TEST wn_g2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNG3 wn_g2 tap_t VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNG4 wn_g1 test_b wn_g3 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNG5 wn_g3 tap_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNP1 stn_b end_n_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNP2 stn_b TEST wn_g4 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNP3 stn_b tap_t wn_g4 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNP4 wn_g4 test_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNP5 wn_g4 tap_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* driver taper 2, 10 and 48 into 32 strobe inputs (6 um tail and 2.6 um of resets each) and wire
XDN1N wn_d1 stn_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1P wn_d1 stn_b VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN2N wn_d2 wn_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDN2P wn_d2 wn_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN3N STN wn_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=48.0 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XDN3P STN wn_d2 VDD VDD sky130_fd_pr__pfet_01v8 w=96.0 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58

* STL pulse width, as STN's but for the gate capacitor
XWLPRE width_l sel_l VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWLSD width_l VDD wl_stack VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.1 pd=1.78 ps=0.9
XWLSS wl_stack sel_l vsr_wl VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.1 as=0.174 pd=0.9 ps=1.78
* 2.0/2.0, about 630 ps at ss. After a miss the STN decision leaves RL some 135 mV under VREF,
* and the late amplifier then needs about 0.5 ns at 1.60 V, -40 C on the drawn row.
XWLF vsr_wl FOOT VSS row_footer
XWLC VSS width_l VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLDN end_l width_l VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLDP end_l width_l VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.76 ps=10.76
XWLIN end_l_b end_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWLIP end_l_b end_l VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stl_b = not (end_l_b and tap_l), in the same gate as STN's with the select inputs tied
XWLG1 stl_b end_l_b wl_g1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLG2 wl_g1 VDD wl_g2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLG3 wl_g2 tap_l VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLG4 wl_g1 VSS wl_g3 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLG5 wl_g3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLP1 stl_b end_l_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLP2 stl_b VDD wl_g4 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLP3 stl_b tap_l wl_g4 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLP4 wl_g4 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLP5 wl_g4 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL1N wl_d1 stl_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL1P wl_d1 stl_b VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL2N wl_d2 wl_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDL2P wl_d2 wl_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDL3N STL wl_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=48.0 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XDL3P STL wl_d2 VDD VDD sky130_fd_pr__pfet_01v8 w=96.0 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
.ends strobe_gen32
