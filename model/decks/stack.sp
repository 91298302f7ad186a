Model block: stack current of a mismatching cell and leakage of a matching row
.include @HEADER@
.include @NETLIST@

VSUP VDD 0 {vdd}
VGND VSS 0 0
VML sweep 0 {vdd}

* one-bit miss: the cell holds a one and SLB is high, so its left stack conducts
VMISS sweep ml_miss 0
XMISS ml_miss VSS VDD VSS VDD VDD VDD VSS cam10t

* matching row: sixteen cells holding a one with SL high, each stack with one device off,
* and the precharge device off
VMATCH sweep ml_match 0
XPRE ml_match VDD VDD ml_precharge
XM0 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM1 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM2 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM3 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM4 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM5 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM6 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM7 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM8 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM9 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM10 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM11 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM12 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM13 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM14 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t
XM15 ml_match VDD VSS VSS VDD VDD VDD VSS cam10t

* stored ones: the word line is off, so only the operating point sets them
.nodeset v(xmiss.vl)={vdd} v(xmiss.vr)=0
.nodeset v(xm0.vl)={vdd} v(xm0.vr)=0 v(xm1.vl)={vdd} v(xm1.vr)=0 v(xm2.vl)={vdd} v(xm2.vr)=0 v(xm3.vl)={vdd} v(xm3.vr)=0
.nodeset v(xm4.vl)={vdd} v(xm4.vr)=0 v(xm5.vl)={vdd} v(xm5.vr)=0 v(xm6.vl)={vdd} v(xm6.vr)=0 v(xm7.vl)={vdd} v(xm7.vr)=0
.nodeset v(xm8.vl)={vdd} v(xm8.vr)=0 v(xm9.vl)={vdd} v(xm9.vr)=0 v(xm10.vl)={vdd} v(xm10.vr)=0 v(xm11.vl)={vdd} v(xm11.vr)=0
.nodeset v(xm12.vl)={vdd} v(xm12.vr)=0 v(xm13.vl)={vdd} v(xm13.vr)=0 v(xm14.vl)={vdd} v(xm14.vr)=0 v(xm15.vl)={vdd} v(xm15.vr)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* nominal thresholds of the two stack devices, then a grid of shifts on each
let base_data = @m.xmiss.xmdl.msky130_fd_pr__nfet_01v8[delvto]
let base_search = @m.xmiss.xmsl.msky130_fd_pr__nfet_01v8[delvto]
@GRID@

* the stored state, read once at the top of the sweep
op
let stored = v(xmiss.vl) - v(xmiss.vr) + v(xm7.vl) - v(xm7.vr)
echo "stored_v = $&stored"
.endc
.end
