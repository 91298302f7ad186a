Model block: match-line and reference-line capacitance of the drawn row against voltage
.include @HEADER@
.include @NETLIST@

VSUP VDD 0 {vdd}
VGND VSS 0 0
VREFSRC vref_src 0 {0.5*vdd}
RREF vref_src VREF 5k
XDEC VREF VSS vref_decap

* Matching word: every cell holds a one and every SL is high, so each cell hangs its on data
* device and inner node on ML as in a search. PREB releases both lines at 0.5 ns and a constant
* current then draws them down from 1 ns, slowly enough that C = I / (dV/dt) at every level.
VSL sl_src 0 {vdd}
RSL sl_src sl_on 200
RBL VDD bl_hi 100
RWL VSS WL 1k
VPREB preb_src 0 PWL(0 0 0.5n 0 0.55n {vdd})
RPREB preb_src PREB 200
RSTN VSS STN 200
RSTL VSS STL 200
XROW MN MT ML WL sl_on sl_on sl_on sl_on sl_on sl_on sl_on sl_on sl_on sl_on sl_on sl_on sl_on sl_on sl_on sl_on VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi VREF STN STL PREB VDD VSS dabtag_row
CMN MN VSS 5f
CMT MT VSS 5f
IML ML 0 PWL(0 0 1n 0 1.05n @CURRENT@)
IRL xrow.rl 0 PWL(0 0 1n 0 1.05n @CURRENT@)

.ic v(xrow.xc0_vl)={vdd} v(xrow.xc0_vr)=0 v(xrow.xc1_vl)={vdd} v(xrow.xc1_vr)=0 v(xrow.xc2_vl)={vdd} v(xrow.xc2_vr)=0 v(xrow.xc3_vl)={vdd} v(xrow.xc3_vr)=0 v(xrow.xc4_vl)={vdd} v(xrow.xc4_vr)=0 v(xrow.xc5_vl)={vdd} v(xrow.xc5_vr)=0 v(xrow.xc6_vl)={vdd} v(xrow.xc6_vr)=0 v(xrow.xc7_vl)={vdd} v(xrow.xc7_vr)=0
.ic v(xrow.xc8_vl)={vdd} v(xrow.xc8_vr)=0 v(xrow.xc9_vl)={vdd} v(xrow.xc9_vr)=0 v(xrow.xc10_vl)={vdd} v(xrow.xc10_vr)=0 v(xrow.xc11_vl)={vdd} v(xrow.xc11_vr)=0 v(xrow.xc12_vl)={vdd} v(xrow.xc12_vr)=0 v(xrow.xc13_vl)={vdd} v(xrow.xc13_vr)=0 v(xrow.xc14_vl)={vdd} v(xrow.xc14_vr)=0 v(xrow.xc15_vl)={vdd} v(xrow.xc15_vr)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ML) v(xrow.rl) v(VREF)
tran 5p @STOP@ 0 5p
meas tran vref_idle find v(vref) at=0.9n
meas tran ml_start find v(ml) at=0.9n
meas tran rl_start find v(xrow.rl) at=0.9n
let ml_start_mv = 1000*ml_start
let rl_start_mv = 1000*rl_start
let vref_mv = 1000*vref_idle
echo "ml_start_mv = $&ml_start_mv"
echo "rl_start_mv = $&rl_start_mv"
echo "vref_mv = $&vref_mv"
wrdata lines.txt v(ml) v(xrow.rl)
.endc
.end
