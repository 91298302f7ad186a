* The bank's row as drawn: cells/dabtag_row32.sp less its wire capacitors, which the extraction carries
.subckt dabtag_row32 MN MT ML WL SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VREF STN STL PREB FOOT VSR VDD VSS
XPRE ML PREB VDD ml_precharge
XC0 ML SL0 SLB0 WL BL0 BLB0 VSR VDD VSS cam10t_shared
XC1 ML SL1 SLB1 WL BL1 BLB1 VSR VDD VSS cam10t_shared
XC2 ML SL2 SLB2 WL BL2 BLB2 VSR VDD VSS cam10t_shared
XC3 ML SL3 SLB3 WL BL3 BLB3 VSR VDD VSS cam10t_shared
XC4 ML SL4 SLB4 WL BL4 BLB4 VSR VDD VSS cam10t_shared
XC5 ML SL5 SLB5 WL BL5 BLB5 VSR VDD VSS cam10t_shared
XC6 ML SL6 SLB6 WL BL6 BLB6 VSR VDD VSS cam10t_shared
XC7 ML SL7 SLB7 WL BL7 BLB7 VSR VDD VSS cam10t_shared
XC8 ML SL8 SLB8 WL BL8 BLB8 VSR VDD VSS cam10t_shared
XC9 ML SL9 SLB9 WL BL9 BLB9 VSR VDD VSS cam10t_shared
XC10 ML SL10 SLB10 WL BL10 BLB10 VSR VDD VSS cam10t_shared
XC11 ML SL11 SLB11 WL BL11 BLB11 VSR VDD VSS cam10t_shared
XC12 ML SL12 SLB12 WL BL12 BLB12 VSR VDD VSS cam10t_shared
XC13 ML SL13 SLB13 WL BL13 BLB13 VSR VDD VSS cam10t_shared
XC14 ML SL14 SLB14 WL BL14 BLB14 VSR VDD VSS cam10t_shared
XC15 ML SL15 SLB15 WL BL15 BLB15 VSR VDD VSS cam10t_shared
XFOOT VSR FOOT VSS row_footer
XREF RL VREF PREB VDD VSS ref_line
XSAN MN ML RL STN VDD VSS sense_amp
XSAL MT ML RL STL VDD VSS sense_amp
.ends dabtag_row32
