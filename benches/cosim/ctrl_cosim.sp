* Controller in d_cosim (Icarus), with bridges and kit buffers toward the macro
*
* Port order:
*   CLK MN0 MN1 MN2 MN3 MN4 MN5 MN6 MN7 MN8 MN9 MN10 MN11 MN12 MN13 MN14 MN15 MT0 MT1 MT2 MT3
*  MT4 MT5 MT6 MT7 MT8 MT9 MT10 MT11 MT12 MT13 MT14 MT15 SE WE TEST K0 K1 K2 K3 K4 K5 K6 K7 K8 K9
*  K10 K11 K12 K13 K14 K15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WSEL0 WSEL1
*  WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15
*  MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12
*  MATCH13 MATCH14 MATCH15 MATCH_VALID SPEED_WORD0 SPEED_WORD1 SPEED_WORD2 SPEED_WORD3
*  SPEED_WORD4 SPEED_WORD5 SPEED_WORD6 SPEED_WORD7 SPEED_WORD8 SPEED_WORD9 SPEED_WORD10
*  SPEED_WORD11 SPEED_WORD12 SPEED_WORD13 SPEED_WORD14 SPEED_WORD15 FAIL_WORD0 FAIL_WORD1
*  FAIL_WORD2 FAIL_WORD3 FAIL_WORD4 FAIL_WORD5 FAIL_WORD6 FAIL_WORD7 FAIL_WORD8 FAIL_WORD9
*  FAIL_WORD10 FAIL_WORD11 FAIL_WORD12 FAIL_WORD13 FAIL_WORD14 FAIL_WORD15 TEST_DONE DONE VDD VSS
*
* Each deck defines the model at top level, for example
*   .model dabtag_cosim d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/array.vvp"]
* d_cosim delays its outputs by 1 ns unless delay is given.

.subckt ctrl_cosim CLK MN0 MN1 MN2 MN3 MN4 MN5 MN6 MN7 MN8 MN9 MN10 MN11 MN12 MN13 MN14 MN15 MT0 MT1
+ MT2 MT3 MT4 MT5 MT6 MT7 MT8 MT9 MT10 MT11 MT12 MT13 MT14 MT15 SE WE TEST K0 K1 K2 K3 K4 K5 K6 K7
+ K8 K9 K10 K11 K12 K13 K14 K15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WSEL0 WSEL1
+ WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15 MATCH0
+ MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13
+ MATCH14 MATCH15 MATCH_VALID SPEED_WORD0 SPEED_WORD1 SPEED_WORD2 SPEED_WORD3 SPEED_WORD4
+ SPEED_WORD5 SPEED_WORD6 SPEED_WORD7 SPEED_WORD8 SPEED_WORD9 SPEED_WORD10 SPEED_WORD11 SPEED_WORD12
+ SPEED_WORD13 SPEED_WORD14 SPEED_WORD15 FAIL_WORD0 FAIL_WORD1 FAIL_WORD2 FAIL_WORD3 FAIL_WORD4
+ FAIL_WORD5 FAIL_WORD6 FAIL_WORD7 FAIL_WORD8 FAIL_WORD9 FAIL_WORD10 FAIL_WORD11 FAIL_WORD12
+ FAIL_WORD13 FAIL_WORD14 FAIL_WORD15 TEST_DONE DONE VDD VSS

* Input loads: each input carries the 1.3 fF that a kit buf_2 receiver's input takes over a
* full swing at tt (2.40 fC at 1.80 V), and the bridges read the pins themselves. The clock's
* bridge sat behind a receiver once: the clock event then fell 0.17 ns after the source's
* breakpoints, which gave time reversals in the Icarus shim at ss, and the receiver's start from
* zero under uic gave a false falling edge at 17 ps.
CRX_CLK CLK VSS 1.3f
CRX_MN0 MN0 VSS 1.3f
CRX_MN1 MN1 VSS 1.3f
CRX_MN2 MN2 VSS 1.3f
CRX_MN3 MN3 VSS 1.3f
CRX_MN4 MN4 VSS 1.3f
CRX_MN5 MN5 VSS 1.3f
CRX_MN6 MN6 VSS 1.3f
CRX_MN7 MN7 VSS 1.3f
CRX_MN8 MN8 VSS 1.3f
CRX_MN9 MN9 VSS 1.3f
CRX_MN10 MN10 VSS 1.3f
CRX_MN11 MN11 VSS 1.3f
CRX_MN12 MN12 VSS 1.3f
CRX_MN13 MN13 VSS 1.3f
CRX_MN14 MN14 VSS 1.3f
CRX_MN15 MN15 VSS 1.3f
CRX_MT0 MT0 VSS 1.3f
CRX_MT1 MT1 VSS 1.3f
CRX_MT2 MT2 VSS 1.3f
CRX_MT3 MT3 VSS 1.3f
CRX_MT4 MT4 VSS 1.3f
CRX_MT5 MT5 VSS 1.3f
CRX_MT6 MT6 VSS 1.3f
CRX_MT7 MT7 VSS 1.3f
CRX_MT8 MT8 VSS 1.3f
CRX_MT9 MT9 VSS 1.3f
CRX_MT10 MT10 VSS 1.3f
CRX_MT11 MT11 VSS 1.3f
CRX_MT12 MT12 VSS 1.3f
CRX_MT13 MT13 VSS 1.3f
CRX_MT14 MT14 VSS 1.3f
CRX_MT15 MT15 VSS 1.3f

* One threshold at half the supply: with two, an edge passes through the unknown state, and the
* controller's negedge blocks fire twice (1 to x, then x to 0) on every falling clock edge.
.model ctrl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
AADC [ CLK MN0 MN1 MN2 MN3 MN4 MN5 MN6 MN7 MN8 MN9 MN10 MN11
+ MN12 MN13 MN14 MN15 MT0 MT1 MT2 MT3 MT4 MT5 MT6 MT7 MT8
+ MT9 MT10 MT11 MT12 MT13 MT14 MT15 ]
+ [ CLK_D MN0_D MN1_D MN2_D MN3_D MN4_D MN5_D MN6_D MN7_D MN8_D MN9_D MN10_D MN11_D MN12_D MN13_D
+ MN14_D MN15_D MT0_D MT1_D MT2_D MT3_D MT4_D MT5_D MT6_D MT7_D MT8_D MT9_D MT10_D MT11_D MT12_D
+ MT13_D MT14_D MT15_D ] ctrl_adc

* ivlng connects each port most significant bit first, in declaration order:
* inputs CLK, MN[15:0], MT[15:0]; outputs SE, WE, TEST, K[15:0], D[15:0], WSEL[15:0],
* MATCH[15:0], MATCH_VALID, SPEED_WORD[15:0], FAIL_WORD[15:0], TEST_DONE, DONE
ACTRL [ CLK_D MN15_D MN14_D MN13_D MN12_D MN11_D MN10_D MN9_D MN8_D MN7_D MN6_D MN5_D MN4_D MN3_D
+ MN2_D MN1_D MN0_D MT15_D MT14_D MT13_D MT12_D MT11_D MT10_D MT9_D MT8_D MT7_D MT6_D MT5_D MT4_D
+ MT3_D MT2_D MT1_D MT0_D ]
+ [ SE_D WE_D TEST_D K15_D K14_D K13_D K12_D K11_D K10_D K9_D K8_D K7_D K6_D K5_D K4_D K3_D K2_D
+ K1_D K0_D D15_D D14_D D13_D D12_D D11_D D10_D D9_D D8_D D7_D D6_D D5_D D4_D D3_D D2_D D1_D D0_D
+ WSEL15_D WSEL14_D WSEL13_D WSEL12_D WSEL11_D WSEL10_D WSEL9_D WSEL8_D WSEL7_D WSEL6_D WSEL5_D
+ WSEL4_D WSEL3_D WSEL2_D WSEL1_D WSEL0_D MATCH15_D MATCH14_D MATCH13_D MATCH12_D MATCH11_D
+ MATCH10_D MATCH9_D MATCH8_D MATCH7_D MATCH6_D MATCH5_D MATCH4_D MATCH3_D MATCH2_D MATCH1_D
+ MATCH0_D MATCH_VALID_D SPEED_WORD15_D SPEED_WORD14_D SPEED_WORD13_D SPEED_WORD12_D SPEED_WORD11_D
+ SPEED_WORD10_D SPEED_WORD9_D SPEED_WORD8_D SPEED_WORD7_D SPEED_WORD6_D SPEED_WORD5_D SPEED_WORD4_D
+ SPEED_WORD3_D SPEED_WORD2_D SPEED_WORD1_D SPEED_WORD0_D FAIL_WORD15_D FAIL_WORD14_D FAIL_WORD13_D
+ FAIL_WORD12_D FAIL_WORD11_D FAIL_WORD10_D FAIL_WORD9_D FAIL_WORD8_D FAIL_WORD7_D FAIL_WORD6_D
+ FAIL_WORD5_D FAIL_WORD4_D FAIL_WORD3_D FAIL_WORD2_D FAIL_WORD1_D FAIL_WORD0_D TEST_DONE_D DONE_D ] dabtag_cosim

* 50 ps edges, against the 1 ns default
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p
ADAC_MACRO [ SE_D WE_D TEST_D K0_D K1_D K2_D K3_D K4_D K5_D K6_D K7_D K8_D K9_D K10_D K11_D K12_D
+ K13_D K14_D K15_D D0_D D1_D D2_D D3_D D4_D D5_D D6_D D7_D D8_D D9_D D10_D D11_D D12_D D13_D D14_D
+ D15_D WSEL0_D WSEL1_D WSEL2_D WSEL3_D WSEL4_D WSEL5_D WSEL6_D WSEL7_D WSEL8_D WSEL9_D WSEL10_D
+ WSEL11_D WSEL12_D WSEL13_D WSEL14_D WSEL15_D ]
+ [ SE_A WE_A TEST_A K0_A K1_A K2_A K3_A K4_A K5_A K6_A K7_A K8_A K9_A K10_A K11_A K12_A K13_A K14_A
+ K15_A D0_A D1_A D2_A D3_A D4_A D5_A D6_A D7_A D8_A D9_A D10_A D11_A D12_A D13_A D14_A D15_A
+ WSEL0_A WSEL1_A WSEL2_A WSEL3_A WSEL4_A WSEL5_A WSEL6_A WSEL7_A WSEL8_A WSEL9_A WSEL10_A WSEL11_A
+ WSEL12_A WSEL13_A WSEL14_A WSEL15_A ] ctrl_dac
ADAC_OBSERVE [ MATCH0_D MATCH1_D MATCH2_D MATCH3_D MATCH4_D MATCH5_D MATCH6_D MATCH7_D MATCH8_D
+ MATCH9_D MATCH10_D MATCH11_D MATCH12_D MATCH13_D MATCH14_D MATCH15_D MATCH_VALID_D SPEED_WORD0_D
+ SPEED_WORD1_D SPEED_WORD2_D SPEED_WORD3_D SPEED_WORD4_D SPEED_WORD5_D SPEED_WORD6_D SPEED_WORD7_D
+ SPEED_WORD8_D SPEED_WORD9_D SPEED_WORD10_D SPEED_WORD11_D SPEED_WORD12_D SPEED_WORD13_D
+ SPEED_WORD14_D SPEED_WORD15_D FAIL_WORD0_D FAIL_WORD1_D FAIL_WORD2_D FAIL_WORD3_D FAIL_WORD4_D
+ FAIL_WORD5_D FAIL_WORD6_D FAIL_WORD7_D FAIL_WORD8_D FAIL_WORD9_D FAIL_WORD10_D FAIL_WORD11_D
+ FAIL_WORD12_D FAIL_WORD13_D FAIL_WORD14_D FAIL_WORD15_D TEST_DONE_D DONE_D ]
+ [ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12
+ MATCH13 MATCH14 MATCH15 MATCH_VALID SPEED_WORD0 SPEED_WORD1 SPEED_WORD2 SPEED_WORD3 SPEED_WORD4
+ SPEED_WORD5 SPEED_WORD6 SPEED_WORD7 SPEED_WORD8 SPEED_WORD9 SPEED_WORD10 SPEED_WORD11 SPEED_WORD12
+ SPEED_WORD13 SPEED_WORD14 SPEED_WORD15 FAIL_WORD0 FAIL_WORD1 FAIL_WORD2 FAIL_WORD3 FAIL_WORD4
+ FAIL_WORD5 FAIL_WORD6 FAIL_WORD7 FAIL_WORD8 FAIL_WORD9 FAIL_WORD10 FAIL_WORD11 FAIL_WORD12
+ FAIL_WORD13 FAIL_WORD14 FAIL_WORD15 TEST_DONE DONE ] ctrl_dac

* drivers toward the macro
XTX_SE SE_A VSS VSS VDD VDD SE sky130_fd_sc_hd__buf_2
XTX_WE WE_A VSS VSS VDD VDD WE sky130_fd_sc_hd__buf_2
XTX_TEST TEST_A VSS VSS VDD VDD TEST sky130_fd_sc_hd__buf_2
XTX_K0 K0_A VSS VSS VDD VDD K0 sky130_fd_sc_hd__buf_2
XTX_K1 K1_A VSS VSS VDD VDD K1 sky130_fd_sc_hd__buf_2
XTX_K2 K2_A VSS VSS VDD VDD K2 sky130_fd_sc_hd__buf_2
XTX_K3 K3_A VSS VSS VDD VDD K3 sky130_fd_sc_hd__buf_2
XTX_K4 K4_A VSS VSS VDD VDD K4 sky130_fd_sc_hd__buf_2
XTX_K5 K5_A VSS VSS VDD VDD K5 sky130_fd_sc_hd__buf_2
XTX_K6 K6_A VSS VSS VDD VDD K6 sky130_fd_sc_hd__buf_2
XTX_K7 K7_A VSS VSS VDD VDD K7 sky130_fd_sc_hd__buf_2
XTX_K8 K8_A VSS VSS VDD VDD K8 sky130_fd_sc_hd__buf_2
XTX_K9 K9_A VSS VSS VDD VDD K9 sky130_fd_sc_hd__buf_2
XTX_K10 K10_A VSS VSS VDD VDD K10 sky130_fd_sc_hd__buf_2
XTX_K11 K11_A VSS VSS VDD VDD K11 sky130_fd_sc_hd__buf_2
XTX_K12 K12_A VSS VSS VDD VDD K12 sky130_fd_sc_hd__buf_2
XTX_K13 K13_A VSS VSS VDD VDD K13 sky130_fd_sc_hd__buf_2
XTX_K14 K14_A VSS VSS VDD VDD K14 sky130_fd_sc_hd__buf_2
XTX_K15 K15_A VSS VSS VDD VDD K15 sky130_fd_sc_hd__buf_2
XTX_D0 D0_A VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_2
XTX_D1 D1_A VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2
XTX_D2 D2_A VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2
XTX_D3 D3_A VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
XTX_D4 D4_A VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_2
XTX_D5 D5_A VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_2
XTX_D6 D6_A VSS VSS VDD VDD D6 sky130_fd_sc_hd__buf_2
XTX_D7 D7_A VSS VSS VDD VDD D7 sky130_fd_sc_hd__buf_2
XTX_D8 D8_A VSS VSS VDD VDD D8 sky130_fd_sc_hd__buf_2
XTX_D9 D9_A VSS VSS VDD VDD D9 sky130_fd_sc_hd__buf_2
XTX_D10 D10_A VSS VSS VDD VDD D10 sky130_fd_sc_hd__buf_2
XTX_D11 D11_A VSS VSS VDD VDD D11 sky130_fd_sc_hd__buf_2
XTX_D12 D12_A VSS VSS VDD VDD D12 sky130_fd_sc_hd__buf_2
XTX_D13 D13_A VSS VSS VDD VDD D13 sky130_fd_sc_hd__buf_2
XTX_D14 D14_A VSS VSS VDD VDD D14 sky130_fd_sc_hd__buf_2
XTX_D15 D15_A VSS VSS VDD VDD D15 sky130_fd_sc_hd__buf_2
XTX_WSEL0 WSEL0_A VSS VSS VDD VDD WSEL0 sky130_fd_sc_hd__buf_2
XTX_WSEL1 WSEL1_A VSS VSS VDD VDD WSEL1 sky130_fd_sc_hd__buf_2
XTX_WSEL2 WSEL2_A VSS VSS VDD VDD WSEL2 sky130_fd_sc_hd__buf_2
XTX_WSEL3 WSEL3_A VSS VSS VDD VDD WSEL3 sky130_fd_sc_hd__buf_2
XTX_WSEL4 WSEL4_A VSS VSS VDD VDD WSEL4 sky130_fd_sc_hd__buf_2
XTX_WSEL5 WSEL5_A VSS VSS VDD VDD WSEL5 sky130_fd_sc_hd__buf_2
XTX_WSEL6 WSEL6_A VSS VSS VDD VDD WSEL6 sky130_fd_sc_hd__buf_2
XTX_WSEL7 WSEL7_A VSS VSS VDD VDD WSEL7 sky130_fd_sc_hd__buf_2
XTX_WSEL8 WSEL8_A VSS VSS VDD VDD WSEL8 sky130_fd_sc_hd__buf_2
XTX_WSEL9 WSEL9_A VSS VSS VDD VDD WSEL9 sky130_fd_sc_hd__buf_2
XTX_WSEL10 WSEL10_A VSS VSS VDD VDD WSEL10 sky130_fd_sc_hd__buf_2
XTX_WSEL11 WSEL11_A VSS VSS VDD VDD WSEL11 sky130_fd_sc_hd__buf_2
XTX_WSEL12 WSEL12_A VSS VSS VDD VDD WSEL12 sky130_fd_sc_hd__buf_2
XTX_WSEL13 WSEL13_A VSS VSS VDD VDD WSEL13 sky130_fd_sc_hd__buf_2
XTX_WSEL14 WSEL14_A VSS VSS VDD VDD WSEL14 sky130_fd_sc_hd__buf_2
XTX_WSEL15 WSEL15_A VSS VSS VDD VDD WSEL15 sky130_fd_sc_hd__buf_2
.ends ctrl_cosim
