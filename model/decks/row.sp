Model bench: the drawn row searched through its strobe chain
.include @HEADER@
.include @NETLIST@

* supplies
VSUP VDD 0 {vdd}
VGND VSS 0 0
VHI hi_src 0 {vdd}
VLO lo_src 0 0

* clock, 100 MHz, first rising edge at 0.5 ns: the operating point is the settled precharge
VCLK clk_src 0 PULSE(0 {vdd} 0.5n 50p 50p 4.95n 10n)
RCLK clk_src CLK 50

* Two searches. The first misses in bit 0 with TEST low (tN and tL), the second hits with TEST
* high (tT). TEST and the key move while CLK is low.
VK0 k0_src 0 PWL(0 0 8n 0 8.05n {vdd})
RK0 k0_src K0 1k
VTEST test_src 0 PWL(0 0 8n 0 8.05n {vdd})
RTEST test_src TEST 1k
RSE hi_src SE 1k
RK1 hi_src K1 1k

* reference through its source resistance
VREFSRC vref_src 0 {0.5*vdd}
RREF vref_src VREF 5k
XDEC VREF VSS vref_decap

* timing
XCLK PREB PHI CKS CLK STL VDD VSS clock_buffer
XSTB STN STL CKS TEST VDD VSS strobe_gen

* Search-line drivers: column 0 carries the miss, one driver stands for the fifteen hitting
* columns on shared lines, and the other fourteen appear as their PHI gates.
XSLD0 SL0 SLB0 K0 SE PHI VDD VSS sl_driver
XSLD1 sl_hit slb_hit K1 SE PHI VDD VSS sl_driver
XGSLDN VSS PHI VSS VSS sky130_fd_pr__nfet_01v8 W=35.28 L=0.15 nf=1 ad=10.23 as=10.23 pd=71.14 ps=71.14
XGSLDP VDD PHI VDD VDD sky130_fd_pr__pfet_01v8 W=23.52 L=0.15 nf=1 ad=6.821 as=6.821 pd=47.62 ps=47.62

* write and word-line drivers as their PHI gates, bit lines high and word line low
XGPHIN VSS PHI VSS VSS sky130_fd_pr__nfet_01v8 W=33.6 L=0.15 nf=1 ad=9.744 as=9.744 pd=67.78 ps=67.78
XGPHIP VDD PHI VDD VDD sky130_fd_pr__pfet_01v8 W=26.88 L=0.15 nf=1 ad=7.795 as=7.795 pd=54.34 ps=54.34
RBL hi_src bl_hi 100
RWL lo_src WL 1k

* the drawn row, every cell holding a one
XROW MN MT ML WL SL0 sl_hit sl_hit sl_hit sl_hit sl_hit sl_hit sl_hit sl_hit sl_hit sl_hit sl_hit sl_hit sl_hit sl_hit sl_hit SLB0 slb_hit slb_hit slb_hit slb_hit slb_hit slb_hit slb_hit slb_hit slb_hit slb_hit slb_hit slb_hit slb_hit slb_hit slb_hit bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi bl_hi VREF STN STL PREB VDD VSS dabtag_row
CMN MN VSS 5f
CMT MT VSS 5f

* The other fifteen rows as the gates they hang on the shared lines: each has two amplifier
* tails (6/0.15) with 2.04 um of reset PMOS and two 3.84 um2 kick capacitors on its strobes,
* a precharge device and the reference line's gate on PREB, and one search device on each line.
XGSTNN VSS STN VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=0.15 nf=1 ad=26.1 as=26.1 pd=182 ps=182
XGSTNP VDD STN VDD VDD sky130_fd_pr__pfet_01v8 W=30.6 L=0.15 nf=1 ad=8.87 as=8.87 pd=62.4 ps=62.4
XCSTN STN VSS sky130_fd_pr__cap_mim_m3_1 w=10.73 l=10.73
XGSTLN VSS STL VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=0.15 nf=1 ad=26.1 as=26.1 pd=182 ps=182
XGSTLP VDD STL VDD VDD sky130_fd_pr__pfet_01v8 W=30.6 L=0.15 nf=1 ad=8.87 as=8.87 pd=62.4 ps=62.4
XCSTL STL VSS sky130_fd_pr__cap_mim_m3_1 w=10.73 l=10.73
XGPREBP VDD PREB VDD VDD sky130_fd_pr__pfet_01v8 W=57.6 L=0.15 nf=1 ad=16.7 as=16.7 pd=116.4 ps=116.4
XGPREBN VSS PREB VSS VSS sky130_fd_pr__nfet_01v8 W=6.3 L=0.15 nf=1 ad=1.83 as=1.83 pd=13.2 ps=13.2
XGSL0 VSS SL0 VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=0.18 nf=1 ad=2.61 as=2.61 pd=18.6 ps=18.6
XGSLB0 VSS SLB0 VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=0.18 nf=1 ad=2.61 as=2.61 pd=18.6 ps=18.6
XGSLHIT VSS sl_hit VSS VSS sky130_fd_pr__nfet_01v8 W=135 L=0.18 nf=1 ad=39.15 as=39.15 pd=270.6 ps=270.6
XGSLBHIT VSS slb_hit VSS VSS sky130_fd_pr__nfet_01v8 W=135 L=0.18 nf=1 ad=39.15 as=39.15 pd=270.6 ps=270.6

* wire of the other rows and the driver stubs, as the strobe bench carries them
CWSL0 SL0 VSS 19.7f
CWSLB0 SLB0 VSS 19.7f
CWSLHIT sl_hit VSS 295.5f
CWSLBHIT slb_hit VSS 295.5f
CWSTN STN VSS 81.3f
CWSTL STL VSS 81.3f
CWPREB PREB VSS 35.1f
CWVREF VREF VSS 16.9f
CWPHI PHI VSS 23.1f

* stored ones, and both latches holding a match before the miss
.ic v(xrow.xc0_vl)={vdd} v(xrow.xc0_vr)=0 v(xrow.xc1_vl)={vdd} v(xrow.xc1_vr)=0 v(xrow.xc2_vl)={vdd} v(xrow.xc2_vr)=0 v(xrow.xc3_vl)={vdd} v(xrow.xc3_vr)=0 v(xrow.xc4_vl)={vdd} v(xrow.xc4_vr)=0 v(xrow.xc5_vl)={vdd} v(xrow.xc5_vr)=0 v(xrow.xc6_vl)={vdd} v(xrow.xc6_vr)=0 v(xrow.xc7_vl)={vdd} v(xrow.xc7_vr)=0
.ic v(xrow.xc8_vl)={vdd} v(xrow.xc8_vr)=0 v(xrow.xc9_vl)={vdd} v(xrow.xc9_vr)=0 v(xrow.xc10_vl)={vdd} v(xrow.xc10_vr)=0 v(xrow.xc11_vl)={vdd} v(xrow.xc11_vr)=0 v(xrow.xc12_vl)={vdd} v(xrow.xc12_vr)=0 v(xrow.xc13_vl)={vdd} v(xrow.xc13_vr)=0 v(xrow.xc14_vl)={vdd} v(xrow.xc14_vr)=0 v(xrow.xc15_vl)={vdd} v(xrow.xc15_vr)=0
.ic v(MN)={vdd} v(xrow.xsan_outb)=0 v(MT)={vdd} v(xrow.xsal_outb)=0

.control
set num_threads=1
save v(VDD) v(CLK) v(STN) v(STL) v(SL0) v(SLB0) v(VREF) v(ML) v(xrow.rl) v(MN) v(MT)
tran 10p 13.6n 0 20p
meas tran supply find v(vdd) at=0.3n
let half = supply/2
meas tran vref_idle find v(vref) at=0.4n
meas tran ml_start find v(ml) at=0.4n

* miss with TEST low
meas tran clk_1 when v(clk)=$&half rise=1
meas tran search_1 when v(slb0)=$&half rise=1
meas tran stn_1 when v(stn)=$&half rise=1
meas tran stl_1 when v(stl)=$&half rise=1
meas tran ml_stn find v(ml) when v(stn)=$&half rise=1
meas tran rl_stn find v(xrow.rl) when v(stn)=$&half rise=1
meas tran ml_search find v(ml) when v(slb0)=$&half rise=1
meas tran crossing when v(ml)=$&half fall=1
let tenth = supply/10
meas tran stn_start when v(stn)=$&tenth rise=1
let ninety = 0.9*supply
meas tran stn_top when v(stn)=$&ninety rise=1
meas tran ml_stn_start find v(ml) at=stn_start
meas tran rl_stn_start find v(xrow.rl) at=stn_start
meas tran mn_miss find v(mn) at=5.4n
meas tran mt_miss find v(mt) at=5.4n

* hit with TEST high
meas tran search_2 when v(sl0)=$&half rise=1 td=10n
meas tran stn_2 when v(stn)=$&half rise=2

let t_test_ns = 1e9*(stn_2 - search_2)
let t_normal_ns = 1e9*(stn_1 - search_1)
let t_late_ns = 1e9*(stl_1 - search_1)
let search_delay_ns = 1e9*(search_1 - clk_1)
let crossing_ns = 1e9*(crossing - search_1)
let row_diff_mv = 1000*(rl_stn - ml_stn)
let ml_search_mv = 1000*(ml_search - supply)
let rl_stn_mv = 1000*(rl_stn - vref_idle)
let vref_mv = 1000*vref_idle
let row_diff_start_mv = 1000*(rl_stn_start - ml_stn_start)
let rl_stn_start_mv = 1000*(rl_stn_start - vref_idle)
let t_normal_start_ns = 1e9*(stn_start - search_1)
let stn_rise_ps = 1e12*(stn_top - stn_start)
let wrong = (mn_miss gt half) + (mt_miss gt half)
echo "t_test_ns = $&t_test_ns"
echo "t_normal_ns = $&t_normal_ns"
echo "t_late_ns = $&t_late_ns"
echo "search_delay_ns = $&search_delay_ns"
echo "crossing_ns = $&crossing_ns"
echo "row_diff_mv = $&row_diff_mv"
echo "ml_search_mv = $&ml_search_mv"
echo "rl_stn_mv = $&rl_stn_mv"
echo "vref_mv = $&vref_mv"
echo "wrong = $&wrong"
echo "row_diff_start_mv = $&row_diff_start_mv"
echo "rl_stn_start_mv = $&rl_stn_start_mv"
echo "t_normal_start_ns = $&t_normal_start_ns"
echo "stn_rise_ps = $&stn_rise_ps"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata search_line.txt v(slb0)
rusage totcputime
.endc
.end
