Match-line capacitance of the drawn row part, searched with its own word
* Cells 0 to 7 hold 1 and cells 8 to 15 hold 0, and the key equals the stored word, so every
* on data device hangs its channel and inner node on ML, as in a matching row.
* The supply node is VDDR because ngspice can take a node named VDD on a long instance line for the parameter vdd.

VSUP VDDR 0 {vdd}
VGND VSS 0 0

* word line off, bit lines held high as the write drivers leave them, precharge off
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
RPREB PREB VDDR 1k

* key lines through the search drivers' output resistance
RSL0 SL0 VDDR 1k
RSLB0 SLB0 VSS 1k
RSL1 SL1 VDDR 1k
RSLB1 SLB1 VSS 1k
RSL2 SL2 VDDR 1k
RSLB2 SLB2 VSS 1k
RSL3 SL3 VDDR 1k
RSLB3 SLB3 VSS 1k
RSL4 SL4 VDDR 1k
RSLB4 SLB4 VSS 1k
RSL5 SL5 VDDR 1k
RSLB5 SLB5 VSS 1k
RSL6 SL6 VDDR 1k
RSLB6 SLB6 VSS 1k
RSL7 SL7 VDDR 1k
RSLB7 SLB7 VSS 1k
RSLB8 SLB8 VDDR 1k
RSL8 SL8 VSS 1k
RSLB9 SLB9 VDDR 1k
RSL9 SL9 VSS 1k
RSLB10 SLB10 VDDR 1k
RSL10 SL10 VSS 1k
RSLB11 SLB11 VDDR 1k
RSL11 SL11 VSS 1k
RSLB12 SLB12 VDDR 1k
RSL12 SL12 VSS 1k
RSLB13 SLB13 VDDR 1k
RSL13 SL13 VSS 1k
RSLB14 SLB14 VDDR 1k
RSL14 SL14 VSS 1k
RSLB15 SLB15 VDDR 1k
RSL15 SL15 VSS 1k

* ML from VDD down to VREF, settled there, then 20 mV lower, through 1 kOhm.
* The inner nodes of the on data devices follow ML through a channel near threshold at the
* slow-NMOS corners, so ML is held at VREF for 40 ns before the step. The leakage charge, taken
* from an equal window before the step, is subtracted from both figures.
VML MLS 0 pwl(0 {vdd} 1n {vdd} 2n {vdd/2} 40n {vdd/2} 40.1n {vdd/2-0.02})
RML MLS ML 1k
XROW ML WL PREB SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDDR VSS row_cells

.ic v(ml)={vdd} v(xrow.xc0.vl)={vdd} v(xrow.xc0.vr)={0} v(xrow.xc1.vl)={vdd} v(xrow.xc1.vr)={0} v(xrow.xc2.vl)={vdd} v(xrow.xc2.vr)={0} v(xrow.xc3.vl)={vdd} v(xrow.xc3.vr)={0} v(xrow.xc4.vl)={vdd} v(xrow.xc4.vr)={0} v(xrow.xc5.vl)={vdd} v(xrow.xc5.vr)={0} v(xrow.xc6.vl)={vdd} v(xrow.xc6.vr)={0} v(xrow.xc7.vl)={vdd} v(xrow.xc7.vr)={0} v(xrow.xc8.vl)={0} v(xrow.xc8.vr)={vdd} v(xrow.xc9.vl)={0} v(xrow.xc9.vr)={vdd} v(xrow.xc10.vl)={0} v(xrow.xc10.vr)={vdd} v(xrow.xc11.vl)={0} v(xrow.xc11.vr)={vdd} v(xrow.xc12.vl)={0} v(xrow.xc12.vr)={vdd} v(xrow.xc13.vl)={0} v(xrow.xc13.vr)={vdd} v(xrow.xc14.vl)={0} v(xrow.xc14.vr)={vdd} v(xrow.xc15.vl)={0} v(xrow.xc15.vr)={vdd}
.tran 10p 45n uic

.control
set num_threads=1
run
meas tran supply find v(vddr) at=0.5n
meas tran high find v(ml) at=0.9n
meas tran mid find v(ml) at=39.9n
meas tran step find v(ml) at=45n
meas tran swing_charge integ i(vml) from=0.9n to=39.9n
meas tran step_charge integ i(vml) from=39.9n to=45n
meas tran leak_charge integ i(vml) from=34.8n to=39.9n
let swing_ff = (swing_charge - leak_charge * 39 / 5.1) / (high - mid) * 1e15
let step_ff = (step_charge - leak_charge) / (mid - step) * 1e15
echo "ml_swing_ff = $&swing_ff"
echo "ml_vref_ff = $&step_ff"
.endc
.end
