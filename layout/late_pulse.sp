Shortest late strobe that resolves a one-bit miss on the drawn row

* STN as the strobe chain gives it at ss, STL set by the search in the control section
.param stn_width=0.53n
.param stl_width=1n

.include $ROOT/layout/row_search_harness.sp

* Strobes, 0.9 ns (STN) and 1.5 ns (STL) after the search lines. The first STL pulse stays at
* row_search's 0.62 ns so that a real decision sets the late latch to match. A short first pulse
* would leave the latch at its initial miss, and the second search would then keep that miss.
VSTN STNS 0 pwl(0n 0 3n 0 3.06n {vdd} {3n+stn_width} {vdd} {3.06n+stn_width} 0 11n 0 11.06n {vdd} {11n+stn_width} {vdd} {11.06n+stn_width} 0)
RSTN STNS STN 200
VSTL STLS 0 pwl(0n 0 3.6n 0 3.66n {vdd} 4.22n {vdd} 4.28n 0 11.6n 0 11.62n {vdd} {11.6n+stl_width} {vdd} {11.62n+stl_width} 0)
RSTL STLS STL 200
CMN MN VSS 5f
CMT MT VSS 5f

XROW MN MT ML WL SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VREF STN STL PREB VDDR VSS dabtag_row

* stored word, and both amplifiers' latches holding the answer opposite to the first search's
.ic v(xrow.xc0.vl)={vdd} v(xrow.xc0.vr)={0} v(xrow.xc1.vl)={vdd} v(xrow.xc1.vr)={0} v(xrow.xc2.vl)={vdd} v(xrow.xc2.vr)={0} v(xrow.xc3.vl)={vdd} v(xrow.xc3.vr)={0} v(xrow.xc4.vl)={vdd} v(xrow.xc4.vr)={0} v(xrow.xc5.vl)={vdd} v(xrow.xc5.vr)={0} v(xrow.xc6.vl)={vdd} v(xrow.xc6.vr)={0} v(xrow.xc7.vl)={vdd} v(xrow.xc7.vr)={0} v(xrow.xc8.vl)={0} v(xrow.xc8.vr)={vdd} v(xrow.xc9.vl)={0} v(xrow.xc9.vr)={vdd} v(xrow.xc10.vl)={0} v(xrow.xc10.vr)={vdd} v(xrow.xc11.vl)={0} v(xrow.xc11.vr)={vdd} v(xrow.xc12.vl)={0} v(xrow.xc12.vr)={vdd} v(xrow.xc13.vl)={0} v(xrow.xc13.vr)={vdd} v(xrow.xc14.vl)={0} v(xrow.xc14.vr)={vdd} v(xrow.xc15.vl)={0} v(xrow.xc15.vr)={vdd} v(mn)=0 v(mt)=0
.tran 10p 13.05n

.control
set num_threads=1
save v(vddr) v(vref) v(xrow.rl) v(mn) v(mt)

* STL widths in ps, each from the start of its 20 ps rise to the start of its 20 ps fall: 1.0 ns,
* then 20 ps, then halving the bracket
set width = 1000
set low = 20
set high = 1000
set trial = 0
set steps = 0
set void = 0

while $void = 0
  let value = $width*1e-12
  alterparam stl_width = $&value
  reset
  run
  let next = $trial + 1
  set trial = "$&next"

  let supply = -1
  let reference = -1
  let rl_between = -1
  let mn_match = -1
  let mt_match = -1
  let mn_miss = -1
  let mt_miss = -1
  meas tran supply find v(vddr) at=1n
  meas tran reference find v(vref) at=1n
  * RL is read as STL starts to rise. With STN at 0.53 ns only 10 ps separate the strobes, and
  * row_search's 11.55 ns would fall on STN's falling edge.
  meas tran rl_between find v(xrow.rl) at=11.6n
  meas tran mn_match find v(mn) at=4.9n
  meas tran mt_match find v(mt) at=4.9n
  meas tran mn_miss find v(mn) at=12.9n
  meas tran mt_miss find v(mt) at=12.9n
  if supply < -0.5 | reference < -0.5 | rl_between < -0.5 | mn_match < -0.5 | mt_match < -0.5 | mn_miss < -0.5 | mt_miss < -0.5
    echo "late_pulse: a measure failed with STL at $width ps"
    set void = 1
    break
  end

  let half = supply/2
  if mn_match < half | mt_match < half
    echo "late_pulse: the matching search read miss with STL at $width ps"
    set void = 1
    break
  end
  set resolved = 0
  if mn_miss < half & mt_miss < half
    set resolved = 1
  end

  if $trial = 1
    if $resolved = 0
      echo "late_pulse: STL at 1.0 ns does not resolve the miss (MN $&mn_miss V, MT $&mt_miss V)"
      set void = 1
      break
    end
  end
  if $trial = 2
    if $resolved = 1
      echo "late_pulse: STL at 20 ps already resolves the miss"
      set void = 1
      break
    end
  end
  if $trial > 2
    let next = $steps + 1
    set steps = "$&next"
    if $resolved = 1
      set high = $width
    else
      set low = $width
    end
  end
  if $resolved = 1
    let sag = 1000*(reference - rl_between)
    set rl_sag_mv = "$&sag"
  end

  if $trial = 1
    set width = $low
  else
    let gap = $high - $low
    if gap <= 5
      break
    end
    let middle = ($low + $high)/2
    set width = "$&middle"
  end
  destroy
end

if $void = 1
  quit 1
end
echo "shortest_stl_ps = $high"
echo "rl_sag_mv = $rl_sag_mv"
echo "bisection_steps = $steps"
.endc
.end
