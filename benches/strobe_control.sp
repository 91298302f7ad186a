.control
set num_threads=1
set ok = 1

save v(VDD) v(CLK) v(STN) v(STL) v(PHI) v(VREF) v(ML_A) v(ML_B) v(xrowa.rl) v(xrowb.rl)
+ v(MN_A) v(MT_A) v(MN_B) v(MT_B) v(xrowa.xsan.ref_out) v(xrowa.xsan.in_out)
+ v(xrowa.xsal.ref_out) v(xrowa.xsal.in_out) v(ml_q) v(xq.rl) v(xq.xsan.ref_out) v(xq.xsan.in_out)
+ v(ml_p0) v(rl_p0)

* row B 150 mV slow in both devices of its column-0 stack
let base_data = @m.xrowb.xc0.xmdl.msky130_fd_pr__nfet_01v8[delvto]
let base_search = @m.xrowb.xc0.xmsl.msky130_fd_pr__nfet_01v8[delvto]
set base_data = "$&base_data"
set base_search = "$&base_search"
let shifted = $base_data + 0.15
alter @m.xrowb.xc0.xmdl.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shifted = $base_search + 0.15
alter @m.xrowb.xc0.xmsl.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let shift_applied_mv = 1000*(@m.xrowb.xc0.xmdl.msky130_fd_pr__nfet_01v8[delvto] - $base_data)
set shift_applied_mv = "$&shift_applied_mv"

* Two searches: miss at tT, hit at tN and tL. The second cycle's STL and PHI fall up to 4 ns
* after its clock edge at slow NMOS, 1.60 V and 105 C.
tran 200p 15n 0 200p
meas tran supply find v(vdd) at=0.3n
let half = supply/2
let tenth = supply/10
set half = "$&half"
meas tran vref_idle find v(vref) at=0.4n
meas tran vref_low min v(vref) from=0.5n to=15n
meas tran vref_high max v(vref) from=0.5n to=15n
let diff_a = v(ml_a) - v(xrowa.rl)
let diff_b = v(ml_b) - v(xrowb.rl)
let rl_a_error = v(xrowa.rl) - v(vref)
let rl_b_error = v(xrowb.rl) - v(vref)

let late_decisions = 0
let worst_decision_ps = 0
let rl_error_mv = 0
let rl_miss_mv = 0
let vref_at_strobe_mv = 0
let cycle = 1
repeat 2
  let start = 0.5n + 10n*(cycle - 1) - 0.1n
  let clk_rise = -1
  let stn_rise = -1
  let stn_fall = -1
  let stn_start = -1
  let stl_rise = -1
  let stl_fall = -1
  let phi_rise = -1
  let phi_fall = -1
  meas tran clk_rise when v(clk)=$&half rise=1 td=$&start
  meas tran stn_rise when v(stn)=$&half rise=1 td=$&start
  meas tran stn_start when v(stn)=$&tenth rise=1 td=$&start
  meas tran stn_fall when v(stn)=$&half fall=1 td=$&stn_rise
  meas tran stl_rise when v(stl)=$&half rise=1 td=$&start
  meas tran stl_fall when v(stl)=$&half fall=1 td=$&stl_rise
  meas tran phi_rise when v(phi)=$&half rise=1 td=$&start
  meas tran phi_fall when v(phi)=$&half fall=1 td=$&phi_rise
  let cycle_end = start + 5n
  if clk_rise < start | stn_rise < clk_rise | stn_fall < stn_rise | stl_rise < stn_fall | stl_fall < stl_rise
    echo "strobe: strobe pulses missing or out of order in search $&cycle"
    set ok = 0
  end
  if phi_fall < stl_rise | phi_fall > cycle_end
    echo "strobe: evaluate phase did not end after STL in search $&cycle"
    set ok = 0
  end
  let delay_n = 1e9*(stn_rise - clk_rise)
  let delay_l = 1e9*(stl_rise - clk_rise)
  set delay_n_$&cycle = "$&delay_n"
  set delay_l_$&cycle = "$&delay_l"
  set clk_rise_$&cycle = "$&clk_rise"
  set stn_rise_$&cycle = "$&stn_rise"
  set stn_start_$&cycle = "$&stn_start"
  set stn_fall_$&cycle = "$&stn_fall"
  let width_n = 1e12*(stn_fall - stn_rise)
  let width_l = 1e12*(stl_fall - stl_rise)
  set width_n_$&cycle = "$&width_n"
  set width_l_$&cycle = "$&width_l"

  * each decision of row A against its previous answer, inside its pulse
  let odd = cycle - 2*floor(cycle/2)
  let mn_cross = -1
  let mt_cross = -1
  if odd = 1
    meas tran mn_cross when v(mn_a)=$&half fall=1 td=$&start
    meas tran mt_cross when v(mt_a)=$&half fall=1 td=$&start
  else
    meas tran mn_cross when v(mn_a)=$&half rise=1 td=$&start
    meas tran mt_cross when v(mt_a)=$&half rise=1 td=$&start
  end
  if mn_cross < stn_rise | mn_cross > cycle_end | mt_cross < stl_rise | mt_cross > cycle_end
    echo "strobe: row A did not change its answer in search $&cycle"
    set ok = 0
  end
  let decision_n = 1e12*(mn_cross - stn_rise)
  let decision_l = 1e12*(mt_cross - stl_rise)
  set decision_n_$&cycle = "$&decision_n"
  set decision_l_$&cycle = "$&decision_l"
  if mn_cross > stn_fall
    let late_decisions = late_decisions + 1
  end
  if mt_cross > stl_fall
    let late_decisions = late_decisions + 1
  end
  if decision_n > worst_decision_ps
    let worst_decision_ps = decision_n
  end
  if decision_l > worst_decision_ps
    let worst_decision_ps = decision_l
  end

  * RL against VREF once the evaluate phase has opened its transmission gate, and VREF from STN to the end of STL
  let at = phi_rise + 0.3n
  meas tran rl_a_start find rl_a_error at=$&at
  meas tran rl_b_start find rl_b_error at=$&at
  * The miss search also carries what ML's fall couples into RL through the amplifiers' tails.
  let rl_worst = abs(rl_a_start)
  if abs(rl_b_start) > rl_worst
    let rl_worst = abs(rl_b_start)
  end
  if odd = 1
    let rl_miss_mv = 1000*rl_worst
  else
    let rl_error_mv = 1000*rl_worst
  end
  let strobes_start = stn_rise - 0.1n
  meas tran vref_n min v(vref) from=$&strobes_start to=$&stl_fall
  meas tran vref_l max v(vref) from=$&strobes_start to=$&stl_fall
  if vref_idle - vref_n > vref_at_strobe_mv/1000
    let vref_at_strobe_mv = 1000*(vref_idle - vref_n)
  end
  if vref_l - vref_idle > vref_at_strobe_mv/1000
    let vref_at_strobe_mv = 1000*(vref_l - vref_idle)
  end
  let cycle = cycle + 1
end

* answers: A misses, hits, misses, hits; B is flagged if it hits at tT and misses at tL
let mn_a1 = -1
let mt_a1 = -1
let mn_b1 = -1
let mt_b1 = -1
meas tran mn_a1 find v(mn_a) at=5.3n
meas tran mt_a1 find v(mt_a) at=5.3n
meas tran mn_b1 find v(mn_b) at=5.3n
meas tran mt_b1 find v(mt_b) at=5.3n
let nominal_match_at_tt = 0
if mn_a1 > half
  let nominal_match_at_tt = 1
end
let shifted_match_at_tt = 0
if mn_b1 > half
  let shifted_match_at_tt = 1
end
let shifted_match_at_tl = 0
if mt_b1 > half
  let shifted_match_at_tl = 1
end

* crossings of ML through RL in the first search, and the slope of row B there
let crossing_a = -1
let crossing_b = -1
meas tran crossing_a when diff_a=0 fall=1 td=0.5n
meas tran crossing_b when diff_b=0 fall=1 td=0.5n
if crossing_a < 0.5n | crossing_b < crossing_a
  echo "strobe: a match line did not cross its reference in the first search"
  set ok = 0
end
let before = crossing_b - 20p
let after = crossing_b + 20p
meas tran ml_b_before find v(ml_b) at=$&before
meas tran ml_b_after find v(ml_b) at=$&after
let slope_b = (ml_b_before - ml_b_after)/40p
set slope_b = "$&slope_b"
let crossing_a_ns = 1e9*(crossing_a - $clk_rise_1)
let crossing_b_ns = 1e9*(crossing_b - $clk_rise_1)
set crossing_a = "$&crossing_a_ns"
set crossing_b = "$&crossing_b_ns"
* a stand-in row's crossing, to set beside row A's: the stand-ins load VREF and the strobes as rows
let stand_in = -1
let diff_p = v(ml_p0) - v(rl_p0)
meas tran stand_in when diff_p=0 fall=1 td=0.5n
if stand_in < 0.5n
  echo "strobe: a stand-in row did not cross its reference in the first search"
  set ok = 0
end
let stand_in_ns = 1e9*(stand_in - $clk_rise_1)
set stand_in_crossing = "$&stand_in_ns"

* Kick left in ML - RL of the probe, floating from VREF - 30 mV and VREF, from STN starting
* to rise to its amplifier's decision; RL of row A floats too, so all it moves is kick.
let diff_q = v(ml_q) - v(xq.rl)
let decided = -1
let decided_a = -1
meas tran decided when v(xq.xsan.ref_out)=$&half fall=1 td=0.5n
meas tran decided_a when v(xrowa.xsan.ref_out)=$&half fall=1 td=0.5n
if decided < $stn_start_1 | decided_a < $stn_start_1
  echo "strobe: no decision of the probe or of row A at tT"
  set ok = 0
end
meas tran diff_q_start find diff_q at=$stn_start_1
meas tran diff_q_decided find diff_q at=$&decided
meas tran ml_q_start find v(ml_q) at=$stn_start_1
meas tran ml_q_decided find v(ml_q) at=$&decided
meas tran rl_a_kick_start find v(xrowa.rl) at=$stn_start_1
meas tran rl_a_kick_decided find v(xrowa.rl) at=$&decided_a
let kick_left_mv = 1000*(diff_q_decided - diff_q_start)
let kick_ml_mv = 1000*(ml_q_decided - ml_q_start)
let kick_rl_row_mv = 1000*(rl_a_kick_decided - rl_a_kick_start)

let late_ratio = $delay_l_2/$delay_n_2
let tn_over_tt = $delay_n_2/$delay_n_1
let tt_edge_over_crossing = $delay_n_1/$crossing_a
let vref_level_mv = 1000*(vref_idle - half)
let vref_dip_mv = 1000*vref_idle - 1000*vref_low
if 1000*vref_high - 1000*vref_idle > vref_dip_mv
  let vref_dip_mv = 1000*vref_high - 1000*vref_idle
end
* capacitance of the probe lines from the 1 fC each takes at 7.6 ns
meas tran ml_q_before find v(ml_q) at=7.55n
meas tran ml_q_after find v(ml_q) at=7.9n
meas tran rl_q_before find v(xq.rl) at=7.55n
meas tran rl_q_after find v(xq.rl) at=7.9n
let c_ml_ff = 1/(ml_q_after - ml_q_before)
let c_rl_ff = 1/(rl_q_after - rl_q_before)
let c_ratio = c_rl_ff/c_ml_ff

* Slide row B's crossing by its stack shift until its STN amplifier flips at tT. Each run is the
* first search alone, after the latch has held a match. The flip instant lies between the
* crossings of the last shift read as a miss and the first read as a hit.
set low_shift = 0
set high_shift = 0.15
set low_crossing = $crossing_a
set high_crossing = $crossing_b
if mn_a1 > half
  set low_shift = -0.3
  set low_crossing = -1
end
if mn_b1 < half
  set high_shift = 0.3
  set high_crossing = -1
end
set slides = 0
let slide_stop = $stn_fall_1 + 0.4n
let slide_read = slide_stop - 0.02n
set slide_stop = "$&slide_stop"
set slide_read = "$&slide_read"

set trial = 0
if $ok = 1
  repeat 4
    if $low_crossing < 0
      let shift = $low_shift
    else
      if $high_crossing < 0
        let shift = $high_shift
      else
        let shift = ($low_shift + $high_shift)/2
      end
    end
    let trial_next = $trial + 1
    set trial = "$&trial_next"
    let value = $base_data + shift
    alter @m.xrowb.xc0.xmdl.msky130_fd_pr__nfet_01v8[delvto] = $&value
    let value = $base_search + shift
    alter @m.xrowb.xc0.xmsl.msky130_fd_pr__nfet_01v8[delvto] = $&value
    set shift_now = "$&shift"
    tran 100p $slide_stop 0 100p
    let slide_diff = v(ml_b) - v(xrowb.rl)
    let slide_clk = -1
    let slide_crossing = -1
    let slide_mn = -1
    meas tran slide_clk when v(clk)=$half rise=1
    meas tran slide_crossing when slide_diff=0 fall=1 td=0.5n
    meas tran slide_mn find v(mn_b) at=$slide_read
    let slide_ns = 1e9*(slide_crossing - slide_clk)
    if slide_clk < 0 | slide_crossing < slide_clk | slide_mn < -0.5
      echo "strobe: slide $trial found no crossing or answer"
      set ok = 0
    end
    if slide_mn > $half
      set high_shift = $shift_now
      set high_crossing = "$&slide_ns"
    else
      set low_shift = $shift_now
      set low_crossing = "$&slide_ns"
    end
    set slides = $trial
    destroy
  end
end
setplot tran1
if $low_crossing < 0 | $high_crossing < 0
  echo "strobe: sliding row B did not bracket the flip of its amplifier at tT"
  set ok = 0
end

if $ok = 0
  echo "strobe: run void"
  quit 1
end

let sampling_ns = ($low_crossing + $high_crossing)/2
let sampling_spread_ns = ($high_crossing - $low_crossing)/2
let tt_over_crossing = sampling_ns/$crossing_a
let tt_over_shifted = sampling_ns/$crossing_b
let shifted_margin_mv = 1000*($crossing_b - sampling_ns)*1e-9*$slope_b
let sampling_lag_ps = 1000*(sampling_ns - $delay_n_1)

echo "shift_applied_mv = $shift_applied_mv"
echo "tt_ns = $delay_n_1"
echo "tn_ns = $delay_n_2"
echo "tl_ns = $delay_l_2"
echo "stn_width_ps = $width_n_2"
echo "stl_width_ps = $width_l_2"
echo "stn_width_test_ps = $width_n_1"
echo "crossing_ns = $crossing_a"
echo "stand_in_crossing_ns = $stand_in_crossing"
echo "shifted_crossing_ns = $crossing_b"
echo "sampling_ns = $&sampling_ns"
echo "sampling_spread_ns = $&sampling_spread_ns"
echo "sampling_lag_ps = $&sampling_lag_ps"
echo "slides = $slides"
echo "decision_tt_miss_ps = $decision_n_1"
echo "decision_tn_hit_ps = $decision_n_2"
echo "decision_tl_miss_ps = $decision_l_1"
echo "decision_tl_hit_ps = $decision_l_2"
echo "worst_decision_ps = $&worst_decision_ps"
echo "late_decisions = $&late_decisions"
echo "kick_left_mv = $&kick_left_mv"
echo "kick_ml_mv = $&kick_ml_mv"
echo "kick_rl_row_mv = $&kick_rl_row_mv"
echo "vref_dip_mv = $&vref_dip_mv"
echo "vref_at_strobe_mv = $&vref_at_strobe_mv"
echo "vref_level_mv = $&vref_level_mv"
echo "rl_error_mv = $&rl_error_mv"
echo "rl_miss_mv = $&rl_miss_mv"
echo "c_ml_ff = $&c_ml_ff"
echo "c_rl_ff = $&c_rl_ff"
echo "c_ratio = $&c_ratio"
echo "nominal_match_at_tt = $&nominal_match_at_tt"
echo "shifted_match_at_tt = $&shifted_match_at_tt"
echo "shifted_match_at_tl = $&shifted_match_at_tl"
echo "shifted_margin_mv = $&shifted_margin_mv"
echo "tn_over_tt = $&tn_over_tt"
echo "tt_edge_over_crossing = $&tt_edge_over_crossing"
echo "tt_over_shifted = $&tt_over_shifted"
echo "tt_over_crossing = $&tt_over_crossing"
echo "late_ratio = $&late_ratio"
rusage everything
.endc
