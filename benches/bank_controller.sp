* The bank's controller at the slice's pins: its outputs, replayed from its RTL (build/stimulus),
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

* CLK, MN and MT each loaded as by a kit buf_2 receiver
CRX_CLK CLK VSS 1.3f
CRX_MN0 MN0 VSS 1.3f
CRX_MN1 MN1 VSS 1.3f
CRX_MN2 MN2 VSS 1.3f
CRX_MN3 MN3 VSS 1.3f
CRX_MT0 MT0 VSS 1.3f
CRX_MT1 MT1 VSS 1.3f
CRX_MT2 MT2 VSS 1.3f
CRX_MT3 MT3 VSS 1.3f
