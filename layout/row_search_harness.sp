* Harness of the drawn row's search decks: supply, VREF, word and bit lines held, precharge and
* search lines through the drivers' output resistance for two searches, evaluate from 2 to 5 ns and
* from 10 to 13 ns. Included by layout/row_search.sp and layout/late_pulse.sp, which drive the
* strobes and place the row. The supply node is VDDR because ngspice can take a node named VDD on
* a long instance line for the parameter vdd.

VSUP VDDR 0 {vdd}
VGND VSS 0 0
VVREF VREF 0 {vdd/2}

* word line off, bit lines held high as the write drivers leave them
RWL WL VSS 1k
RBL0 BL0 VDDR 1k
RBLB0 BLB0 VDDR 1k
RBL1 BL1 VDDR 1k
RBLB1 BLB1 VDDR 1k
RBL2 BL2 VDDR 1k
RBLB2 BLB2 VDDR 1k
RBL3 BL3 VDDR 1k
RBLB3 BLB3 VDDR 1k
RBL4 BL4 VDDR 1k
RBLB4 BLB4 VDDR 1k
RBL5 BL5 VDDR 1k
RBLB5 BLB5 VDDR 1k
RBL6 BL6 VDDR 1k
RBLB6 BLB6 VDDR 1k
RBL7 BL7 VDDR 1k
RBLB7 BLB7 VDDR 1k
RBL8 BL8 VDDR 1k
RBLB8 BLB8 VDDR 1k
RBL9 BL9 VDDR 1k
RBLB9 BLB9 VDDR 1k
RBL10 BL10 VDDR 1k
RBLB10 BLB10 VDDR 1k
RBL11 BL11 VDDR 1k
RBLB11 BLB11 VDDR 1k
RBL12 BL12 VDDR 1k
RBLB12 BLB12 VDDR 1k
RBL13 BL13 VDDR 1k
RBLB13 BLB13 VDDR 1k
RBL14 BL14 VDDR 1k
RBLB14 BLB14 VDDR 1k
RBL15 BL15 VDDR 1k
RBLB15 BLB15 VDDR 1k

* evaluate from 2 to 5 ns and from 10 to 13 ns, precharge around them
VPREB PREBS 0 pwl(0n 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 13n {vdd} 13.05n 0)
RPREB PREBS PREB 200

* Search lines through the drivers' output resistance, low in precharge. KEYA carries the lines
* that are high in both searches, KEYM bit 0 of the matching key, KEYF bit 0 flipped.
VKEYA KEYA 0 pwl(0n 0 2.1n 0 2.16n {vdd} 4.9n {vdd} 4.96n 0 10.1n 0 10.16n {vdd} 12.9n {vdd} 12.96n 0)
VKEYM KEYM 0 pwl(0n 0 2.1n 0 2.16n {vdd} 4.9n {vdd} 4.96n 0)
VKEYF KEYF 0 pwl(0n 0 10.1n 0 10.16n {vdd} 12.9n {vdd} 12.96n 0)
RSL0 SL0 KEYM 200
RSLB0 SLB0 KEYF 200
RSL1 SL1 KEYA 200
RSLB1 SLB1 VSS 200
RSL2 SL2 KEYA 200
RSLB2 SLB2 VSS 200
RSL3 SL3 KEYA 200
RSLB3 SLB3 VSS 200
RSL4 SL4 KEYA 200
RSLB4 SLB4 VSS 200
RSL5 SL5 KEYA 200
RSLB5 SLB5 VSS 200
RSL6 SL6 KEYA 200
RSLB6 SLB6 VSS 200
RSL7 SL7 KEYA 200
RSLB7 SLB7 VSS 200
RSL8 SL8 VSS 200
RSLB8 SLB8 KEYA 200
RSL9 SL9 VSS 200
RSLB9 SLB9 KEYA 200
RSL10 SL10 VSS 200
RSLB10 SLB10 KEYA 200
RSL11 SL11 VSS 200
RSLB11 SLB11 KEYA 200
RSL12 SL12 VSS 200
RSLB12 SLB12 KEYA 200
RSL13 SL13 VSS 200
RSLB13 SLB13 KEYA 200
RSL14 SL14 VSS 200
RSLB14 SLB14 KEYA 200
RSL15 SL15 VSS 200
RSLB15 SLB15 KEYA 200
