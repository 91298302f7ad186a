Search of the drawn row with its own word and with one bit flipped
* Cells 0 to 7 hold 1 and cells 8 to 15 hold 0. The first search has the stored word as key, the
* second flips bit 0, so that one stack pulls ML down. The strobes are driven here, 0.9 ns (STN)
* and 1.5 ns (STL) after the search lines rise, and ML - RL is read at their rising edges.

.include $ROOT/layout/row_search_harness.sp

* strobes, 0.45 ns (STN) and 0.62 ns (STL) pulses as the strobe chain gives at ss
VSTN STNS 0 pwl(0n 0 3n 0 3.06n {vdd} 3.45n {vdd} 3.51n 0 11n 0 11.06n {vdd} 11.45n {vdd} 11.51n 0)
RSTN STNS STN 200
VSTL STLS 0 pwl(0n 0 3.6n 0 3.66n {vdd} 4.22n {vdd} 4.28n 0 11.6n 0 11.66n {vdd} 12.22n {vdd} 12.28n 0)
RSTL STLS STL 200
CMN MN VSS 5f
CMT MT VSS 5f

XROW MN MT ML WL SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VREF STN STL PREB VDDR VSS dabtag_row

* stored word, and both amplifiers' latches holding the answer opposite to the first search's
.ic v(xrow.xc0.vl)={vdd} v(xrow.xc0.vr)={0} v(xrow.xc1.vl)={vdd} v(xrow.xc1.vr)={0} v(xrow.xc2.vl)={vdd} v(xrow.xc2.vr)={0} v(xrow.xc3.vl)={vdd} v(xrow.xc3.vr)={0} v(xrow.xc4.vl)={vdd} v(xrow.xc4.vr)={0} v(xrow.xc5.vl)={vdd} v(xrow.xc5.vr)={0} v(xrow.xc6.vl)={vdd} v(xrow.xc6.vr)={0} v(xrow.xc7.vl)={vdd} v(xrow.xc7.vr)={0} v(xrow.xc8.vl)={0} v(xrow.xc8.vr)={vdd} v(xrow.xc9.vl)={0} v(xrow.xc9.vr)={vdd} v(xrow.xc10.vl)={0} v(xrow.xc10.vr)={vdd} v(xrow.xc11.vl)={0} v(xrow.xc11.vr)={vdd} v(xrow.xc12.vl)={0} v(xrow.xc12.vr)={vdd} v(xrow.xc13.vl)={0} v(xrow.xc13.vr)={vdd} v(xrow.xc14.vl)={0} v(xrow.xc14.vr)={vdd} v(xrow.xc15.vl)={0} v(xrow.xc15.vr)={vdd} v(mn)=0 v(mt)=0
.tran 10p 13.05n

.control
set num_threads=1
save v(vddr) v(vref) v(ml) v(xrow.rl) v(stn) v(stl) v(mn) v(mt)
run
meas tran supply find v(vddr) at=1n
meas tran reference find v(vref) at=1n
let half = supply / 2
meas tran ml_match_stn find v(ml) when v(stn)=$&half rise=1
meas tran rl_match_stn find v(xrow.rl) when v(stn)=$&half rise=1
meas tran ml_match_stl find v(ml) when v(stl)=$&half rise=1
meas tran rl_match_stl find v(xrow.rl) when v(stl)=$&half rise=1
meas tran ml_miss_stn find v(ml) when v(stn)=$&half rise=2
meas tran rl_miss_stn find v(xrow.rl) when v(stn)=$&half rise=2
meas tran ml_miss_stl find v(ml) when v(stl)=$&half rise=2
meas tran rl_miss_stl find v(xrow.rl) when v(stl)=$&half rise=2

* RL between the strobes, after the STN amplifier has decided
meas tran rl_between find v(xrow.rl) at=11.55n

* answers at the end of each evaluate phase
meas tran mn_match find v(mn) at=4.9n
meas tran mt_match find v(mt) at=4.9n
meas tran mn_miss find v(mn) at=12.9n
meas tran mt_miss find v(mt) at=12.9n

let match_mv = (ml_match_stn - rl_match_stn) * 1000
let miss_mv = (rl_miss_stn - ml_miss_stn) * 1000
let miss_late_mv = (rl_miss_stl - ml_miss_stl) * 1000
let droop_mv = (supply - ml_match_stl) * 1000
let rl_sag_mv = (reference - rl_between) * 1000
let wrong = (mn_match lt half) + (mt_match lt half) + (mn_miss gt half) + (mt_miss gt half)
echo "match_mv = $&match_mv"
echo "miss_mv = $&miss_mv"
echo "miss_late_mv = $&miss_late_mv"
echo "droop_mv = $&droop_mv"
echo "rl_sag_mv = $&rl_sag_mv"
echo "wrong = $&wrong"
.endc
.end
