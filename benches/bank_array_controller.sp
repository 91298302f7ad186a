* The bank's controller at the bank's pins: its outputs, replayed from its RTL (build/stimulus),
* through the kit buffers that drive the macro in the co-simulation, and its inputs as loads
XTX_SE SE_A VSS VSS VDDL VDDL SE sky130_fd_sc_hd__buf_2
XTX_WE WE_A VSS VSS VDDL VDDL WE sky130_fd_sc_hd__buf_2
XTX_TEST TEST_A VSS VSS VDDL VDDL TEST sky130_fd_sc_hd__buf_2
XTX_K0 K0_A VSS VSS VDDL VDDL K0 sky130_fd_sc_hd__buf_2
XTX_K1 K1_A VSS VSS VDDL VDDL K1 sky130_fd_sc_hd__buf_2
XTX_K2 K2_A VSS VSS VDDL VDDL K2 sky130_fd_sc_hd__buf_2
XTX_K3 K3_A VSS VSS VDDL VDDL K3 sky130_fd_sc_hd__buf_2
XTX_K4 K4_A VSS VSS VDDL VDDL K4 sky130_fd_sc_hd__buf_2
XTX_K5 K5_A VSS VSS VDDL VDDL K5 sky130_fd_sc_hd__buf_2
XTX_K6 K6_A VSS VSS VDDL VDDL K6 sky130_fd_sc_hd__buf_2
XTX_K7 K7_A VSS VSS VDDL VDDL K7 sky130_fd_sc_hd__buf_2
XTX_K8 K8_A VSS VSS VDDL VDDL K8 sky130_fd_sc_hd__buf_2
XTX_K9 K9_A VSS VSS VDDL VDDL K9 sky130_fd_sc_hd__buf_2
XTX_K10 K10_A VSS VSS VDDL VDDL K10 sky130_fd_sc_hd__buf_2
XTX_K11 K11_A VSS VSS VDDL VDDL K11 sky130_fd_sc_hd__buf_2
XTX_K12 K12_A VSS VSS VDDL VDDL K12 sky130_fd_sc_hd__buf_2
XTX_K13 K13_A VSS VSS VDDL VDDL K13 sky130_fd_sc_hd__buf_2
XTX_K14 K14_A VSS VSS VDDL VDDL K14 sky130_fd_sc_hd__buf_2
XTX_K15 K15_A VSS VSS VDDL VDDL K15 sky130_fd_sc_hd__buf_2
XTX_D0 D0_A VSS VSS VDDL VDDL D0 sky130_fd_sc_hd__buf_2
XTX_D1 D1_A VSS VSS VDDL VDDL D1 sky130_fd_sc_hd__buf_2
XTX_D2 D2_A VSS VSS VDDL VDDL D2 sky130_fd_sc_hd__buf_2
XTX_D3 D3_A VSS VSS VDDL VDDL D3 sky130_fd_sc_hd__buf_2
XTX_D4 D4_A VSS VSS VDDL VDDL D4 sky130_fd_sc_hd__buf_2
XTX_D5 D5_A VSS VSS VDDL VDDL D5 sky130_fd_sc_hd__buf_2
XTX_D6 D6_A VSS VSS VDDL VDDL D6 sky130_fd_sc_hd__buf_2
XTX_D7 D7_A VSS VSS VDDL VDDL D7 sky130_fd_sc_hd__buf_2
XTX_D8 D8_A VSS VSS VDDL VDDL D8 sky130_fd_sc_hd__buf_2
XTX_D9 D9_A VSS VSS VDDL VDDL D9 sky130_fd_sc_hd__buf_2
XTX_D10 D10_A VSS VSS VDDL VDDL D10 sky130_fd_sc_hd__buf_2
XTX_D11 D11_A VSS VSS VDDL VDDL D11 sky130_fd_sc_hd__buf_2
XTX_D12 D12_A VSS VSS VDDL VDDL D12 sky130_fd_sc_hd__buf_2
XTX_D13 D13_A VSS VSS VDDL VDDL D13 sky130_fd_sc_hd__buf_2
XTX_D14 D14_A VSS VSS VDDL VDDL D14 sky130_fd_sc_hd__buf_2
XTX_D15 D15_A VSS VSS VDDL VDDL D15 sky130_fd_sc_hd__buf_2
XTX_WSEL0 WSEL0_A VSS VSS VDDL VDDL WSEL0 sky130_fd_sc_hd__buf_2
XTX_WSEL1 WSEL1_A VSS VSS VDDL VDDL WSEL1 sky130_fd_sc_hd__buf_2
XTX_WSEL2 WSEL2_A VSS VSS VDDL VDDL WSEL2 sky130_fd_sc_hd__buf_2
XTX_WSEL3 WSEL3_A VSS VSS VDDL VDDL WSEL3 sky130_fd_sc_hd__buf_2
XTX_WSEL4 WSEL4_A VSS VSS VDDL VDDL WSEL4 sky130_fd_sc_hd__buf_2
XTX_WSEL5 WSEL5_A VSS VSS VDDL VDDL WSEL5 sky130_fd_sc_hd__buf_2
XTX_WSEL6 WSEL6_A VSS VSS VDDL VDDL WSEL6 sky130_fd_sc_hd__buf_2
XTX_WSEL7 WSEL7_A VSS VSS VDDL VDDL WSEL7 sky130_fd_sc_hd__buf_2
XTX_WSEL8 WSEL8_A VSS VSS VDDL VDDL WSEL8 sky130_fd_sc_hd__buf_2
XTX_WSEL9 WSEL9_A VSS VSS VDDL VDDL WSEL9 sky130_fd_sc_hd__buf_2
XTX_WSEL10 WSEL10_A VSS VSS VDDL VDDL WSEL10 sky130_fd_sc_hd__buf_2
XTX_WSEL11 WSEL11_A VSS VSS VDDL VDDL WSEL11 sky130_fd_sc_hd__buf_2
XTX_WSEL12 WSEL12_A VSS VSS VDDL VDDL WSEL12 sky130_fd_sc_hd__buf_2
XTX_WSEL13 WSEL13_A VSS VSS VDDL VDDL WSEL13 sky130_fd_sc_hd__buf_2
XTX_WSEL14 WSEL14_A VSS VSS VDDL VDDL WSEL14 sky130_fd_sc_hd__buf_2
XTX_WSEL15 WSEL15_A VSS VSS VDDL VDDL WSEL15 sky130_fd_sc_hd__buf_2
XTX_WSEL16 WSEL16_A VSS VSS VDDL VDDL WSEL16 sky130_fd_sc_hd__buf_2
XTX_WSEL17 WSEL17_A VSS VSS VDDL VDDL WSEL17 sky130_fd_sc_hd__buf_2
XTX_WSEL18 WSEL18_A VSS VSS VDDL VDDL WSEL18 sky130_fd_sc_hd__buf_2
XTX_WSEL19 WSEL19_A VSS VSS VDDL VDDL WSEL19 sky130_fd_sc_hd__buf_2
XTX_WSEL20 WSEL20_A VSS VSS VDDL VDDL WSEL20 sky130_fd_sc_hd__buf_2
XTX_WSEL21 WSEL21_A VSS VSS VDDL VDDL WSEL21 sky130_fd_sc_hd__buf_2
XTX_WSEL22 WSEL22_A VSS VSS VDDL VDDL WSEL22 sky130_fd_sc_hd__buf_2
XTX_WSEL23 WSEL23_A VSS VSS VDDL VDDL WSEL23 sky130_fd_sc_hd__buf_2
XTX_WSEL24 WSEL24_A VSS VSS VDDL VDDL WSEL24 sky130_fd_sc_hd__buf_2
XTX_WSEL25 WSEL25_A VSS VSS VDDL VDDL WSEL25 sky130_fd_sc_hd__buf_2
XTX_WSEL26 WSEL26_A VSS VSS VDDL VDDL WSEL26 sky130_fd_sc_hd__buf_2
XTX_WSEL27 WSEL27_A VSS VSS VDDL VDDL WSEL27 sky130_fd_sc_hd__buf_2
XTX_WSEL28 WSEL28_A VSS VSS VDDL VDDL WSEL28 sky130_fd_sc_hd__buf_2
XTX_WSEL29 WSEL29_A VSS VSS VDDL VDDL WSEL29 sky130_fd_sc_hd__buf_2
XTX_WSEL30 WSEL30_A VSS VSS VDDL VDDL WSEL30 sky130_fd_sc_hd__buf_2
XTX_WSEL31 WSEL31_A VSS VSS VDDL VDDL WSEL31 sky130_fd_sc_hd__buf_2

* CLK, MN and MT each loaded as by a kit buf_2 receiver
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
CRX_MN16 MN16 VSS 1.3f
CRX_MN17 MN17 VSS 1.3f
CRX_MN18 MN18 VSS 1.3f
CRX_MN19 MN19 VSS 1.3f
CRX_MN20 MN20 VSS 1.3f
CRX_MN21 MN21 VSS 1.3f
CRX_MN22 MN22 VSS 1.3f
CRX_MN23 MN23 VSS 1.3f
CRX_MN24 MN24 VSS 1.3f
CRX_MN25 MN25 VSS 1.3f
CRX_MN26 MN26 VSS 1.3f
CRX_MN27 MN27 VSS 1.3f
CRX_MN28 MN28 VSS 1.3f
CRX_MN29 MN29 VSS 1.3f
CRX_MN30 MN30 VSS 1.3f
CRX_MN31 MN31 VSS 1.3f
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
CRX_MT16 MT16 VSS 1.3f
CRX_MT17 MT17 VSS 1.3f
CRX_MT18 MT18 VSS 1.3f
CRX_MT19 MT19 VSS 1.3f
CRX_MT20 MT20 VSS 1.3f
CRX_MT21 MT21 VSS 1.3f
CRX_MT22 MT22 VSS 1.3f
CRX_MT23 MT23 VSS 1.3f
CRX_MT24 MT24 VSS 1.3f
CRX_MT25 MT25 VSS 1.3f
CRX_MT26 MT26 VSS 1.3f
CRX_MT27 MT27 VSS 1.3f
CRX_MT28 MT28 VSS 1.3f
CRX_MT29 MT29 VSS 1.3f
CRX_MT30 MT30 VSS 1.3f
CRX_MT31 MT31 VSS 1.3f
