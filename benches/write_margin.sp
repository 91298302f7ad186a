Write margin of one row by word-line sweep, the drawn row extracted
* Cells 0 to 7 hold 1 and are written 0, cells 8 to 15 the reverse, so both directions flip.
* The supply node is VDDR because ngspice can take a node named VDD on a long instance line for the parameter vdd.

VSUP VDDR 0 {vdd}
VGND VSS 0 0

* write drivers held on
VWE WEI 0 {vdd}
RWE WEI WE 1k
VPHI PHII 0 {vdd}
RPHI PHII PHI 1k
VDHI DHI 0 {vdd}
RD0 D0 VSS 1k
RD1 D1 VSS 1k
RD2 D2 VSS 1k
RD3 D3 VSS 1k
RD4 D4 VSS 1k
RD5 D5 VSS 1k
RD6 D6 VSS 1k
RD7 D7 VSS 1k
RD8 D8 DHI 1k
RD9 D9 DHI 1k
RD10 D10 DHI 1k
RD11 D11 DHI 1k
RD12 D12 DHI 1k
RD13 D13 DHI 1k
RD14 D14 DHI 1k
RD15 D15 DHI 1k
XWD0 BL0 BLB0 D0 WE PHI VDDR VSS write_driver
XWD1 BL1 BLB1 D1 WE PHI VDDR VSS write_driver
XWD2 BL2 BLB2 D2 WE PHI VDDR VSS write_driver
XWD3 BL3 BLB3 D3 WE PHI VDDR VSS write_driver
XWD4 BL4 BLB4 D4 WE PHI VDDR VSS write_driver
XWD5 BL5 BLB5 D5 WE PHI VDDR VSS write_driver
XWD6 BL6 BLB6 D6 WE PHI VDDR VSS write_driver
XWD7 BL7 BLB7 D7 WE PHI VDDR VSS write_driver
XWD8 BL8 BLB8 D8 WE PHI VDDR VSS write_driver
XWD9 BL9 BLB9 D9 WE PHI VDDR VSS write_driver
XWD10 BL10 BLB10 D10 WE PHI VDDR VSS write_driver
XWD11 BL11 BLB11 D11 WE PHI VDDR VSS write_driver
XWD12 BL12 BLB12 D12 WE PHI VDDR VSS write_driver
XWD13 BL13 BLB13 D13 WE PHI VDDR VSS write_driver
XWD14 BL14 BLB14 D14 WE PHI VDDR VSS write_driver
XWD15 BL15 BLB15 D15 WE PHI VDDR VSS write_driver

* word line ramped through the driver's output resistance
VWL WLI 0 pwl(0 0 5n 0 105n {vdd})
RWL WLI WL 500

* search lines idle, precharge on, amplifiers idle: a row of the array between searches
RSL SL VSS 1k
RSLB SLB VSS 1k
RPREB PREB VSS 1k
RSTB STB VSS 1k
VREFS VREFS 0 {0.5*vdd}
RREF VREFS VREF 5k
XROW MN MT ML WL SL SL SL SL SL SL SL SL SL SL SL SL SL SL SL SL SLB SLB SLB SLB SLB SLB SLB SLB SLB SLB SLB SLB SLB SLB SLB SLB BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VREF STB STB PREB VDDR VSS dabtag_row

.ic v(xrow.xc0.vl)={vdd} v(xrow.xc0.vr)={0} v(xrow.xc1.vl)={vdd} v(xrow.xc1.vr)={0} v(xrow.xc2.vl)={vdd} v(xrow.xc2.vr)={0} v(xrow.xc3.vl)={vdd} v(xrow.xc3.vr)={0} v(xrow.xc4.vl)={vdd} v(xrow.xc4.vr)={0} v(xrow.xc5.vl)={vdd} v(xrow.xc5.vr)={0} v(xrow.xc6.vl)={vdd} v(xrow.xc6.vr)={0} v(xrow.xc7.vl)={vdd} v(xrow.xc7.vr)={0} v(xrow.xc8.vl)={0} v(xrow.xc8.vr)={vdd} v(xrow.xc9.vl)={0} v(xrow.xc9.vr)={vdd} v(xrow.xc10.vl)={0} v(xrow.xc10.vr)={vdd} v(xrow.xc11.vl)={0} v(xrow.xc11.vr)={vdd} v(xrow.xc12.vl)={0} v(xrow.xc12.vr)={vdd} v(xrow.xc13.vl)={0} v(xrow.xc13.vr)={vdd} v(xrow.xc14.vl)={0} v(xrow.xc14.vr)={vdd} v(xrow.xc15.vl)={0} v(xrow.xc15.vr)={vdd}
.tran 50p 110n uic

.control
set num_threads=1
run
meas tran supply find v(vddr) at=1n
let half = supply / 2
meas tran flip0 find v(wl) when v(xrow.xc0.vl)=$&half cross=1
meas tran flip1 find v(wl) when v(xrow.xc1.vl)=$&half cross=1
meas tran flip2 find v(wl) when v(xrow.xc2.vl)=$&half cross=1
meas tran flip3 find v(wl) when v(xrow.xc3.vl)=$&half cross=1
meas tran flip4 find v(wl) when v(xrow.xc4.vl)=$&half cross=1
meas tran flip5 find v(wl) when v(xrow.xc5.vl)=$&half cross=1
meas tran flip6 find v(wl) when v(xrow.xc6.vl)=$&half cross=1
meas tran flip7 find v(wl) when v(xrow.xc7.vl)=$&half cross=1
meas tran flip8 find v(wl) when v(xrow.xc8.vl)=$&half cross=1
meas tran flip9 find v(wl) when v(xrow.xc9.vl)=$&half cross=1
meas tran flip10 find v(wl) when v(xrow.xc10.vl)=$&half cross=1
meas tran flip11 find v(wl) when v(xrow.xc11.vl)=$&half cross=1
meas tran flip12 find v(wl) when v(xrow.xc12.vl)=$&half cross=1
meas tran flip13 find v(wl) when v(xrow.xc13.vl)=$&half cross=1
meas tran flip14 find v(wl) when v(xrow.xc14.vl)=$&half cross=1
meas tran flip15 find v(wl) when v(xrow.xc15.vl)=$&half cross=1
let worst = flip0
let worst = max(worst, flip1)
let worst = max(worst, flip2)
let worst = max(worst, flip3)
let worst = max(worst, flip4)
let worst = max(worst, flip5)
let worst = max(worst, flip6)
let worst = max(worst, flip7)
let worst = max(worst, flip8)
let worst = max(worst, flip9)
let worst = max(worst, flip10)
let worst = max(worst, flip11)
let worst = max(worst, flip12)
let worst = max(worst, flip13)
let worst = max(worst, flip14)
let worst = max(worst, flip15)
let margin = (supply - worst) * 1000
echo "margin_mv = $&margin"
.endc
.end
