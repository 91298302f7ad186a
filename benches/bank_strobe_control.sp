* Control of the bank's strobe bench: strobe instants, crossings, answers, and the sampling instant
* found by sliding row 1's crossing
.control
set num_threads=1
run
set ok = 1

meas tran supply find v(vddm) at=1n
let half = supply/2
let tenth = supply/10
let ninety = 0.9*supply

* edges of the test search (first CLK rise) and of the search in use (second)
meas tran clk_1 when v(clk)=$&half rise=1
meas tran clk_2 when v(clk)=$&half rise=2
meas tran sl_1 when v(xmacro.sl1)=$&half rise=1
meas tran sl_start_1 when v(xmacro.sl1)=$&tenth rise=1
meas tran foot_1 when v(xmacro.foot)=$&half rise=1
meas tran foot_on_1 when v(xmacro.foot)=$&ninety rise=1
meas tran stn_1 when v(xmacro.stn)=$&half rise=1
meas tran stn_2 when v(xmacro.stn)=$&half rise=2
meas tran stl_1 when v(xmacro.stl)=$&half rise=1
meas tran stl_2 when v(xmacro.stl)=$&half rise=2

* crossings of ML through RL in the test search: row 0 nominal, row 2 shifted
let diff_0 = v(xmacro.ml0) - v(xmacro.xrow0.rl)
let diff_2 = v(xmacro.ml2) - v(xmacro.xrow2.rl)
meas tran cross_0 when diff_0=0 fall=1
meas tran cross_2 when diff_2=0 fall=1
meas tran vsr_high max v(xmacro.vsr0) from=$&foot_on_1 to=$&stl_1

* answers after each search: MN high is a match
meas tran mn0_test find v(mn0) at=14.9n
meas tran mn2_test find v(mn2) at=14.9n
meas tran mn3_test find v(mn3) at=14.9n
meas tran mn0_use find v(mn0) at=24.9n
meas tran mn2_use find v(mn2) at=24.9n
meas tran mt0_use find v(mt0) at=24.9n
meas tran mt2_use find v(mt2) at=24.9n

* row 2 flagged if it reads a match at tT; rows 0 and 3 must not; in use every row misses
let flagged_shifted = 0
if mn2_test > half
  let flagged_shifted = 1
end
let flagged_others = 0
if mn0_test > half
  let flagged_others = flagged_others + 1
end
if mn3_test > half
  let flagged_others = flagged_others + 1
end
let wrong_bits = 0
if mn0_use > half
  let wrong_bits = wrong_bits + 1
end
if mn2_use > half
  let wrong_bits = wrong_bits + 1
end
if mt0_use > half
  let wrong_bits = wrong_bits + 1
end
if mt2_use > half
  let wrong_bits = wrong_bits + 1
end

let crossing_ns = 1e9*(cross_0 - clk_1)
let shifted_crossing_ns = 1e9*(cross_2 - clk_1)
let tt_ns = 1e9*(stn_1 - clk_1)
let tn_ns = 1e9*(stn_2 - clk_2)
let tl_ns = 1e9*(stl_2 - clk_2)
let late_ratio = tl_ns/tn_ns
let tt_edge_over_crossing = tt_ns/crossing_ns
let sl_ns = 1e9*(sl_1 - clk_1)
let sl_start_ns = 1e9*(sl_start_1 - clk_1)
let foot_ns = 1e9*(foot_1 - clk_1)
let foot_on_ns = 1e9*(foot_on_1 - clk_1)
let foot_lead_ps = 1000*(sl_start_ns - foot_on_ns)
let vsr_onebit_mv = 1000*vsr_high
set crossing = "$&crossing_ns"
set crossing_b = "$&shifted_crossing_ns"

* Slide row 1's crossing by a shift of its cell-0 stack until its STN amplifier flips at tT. The
* flip instant lies between the crossings of the last shift read as a miss and the first read as
* a hit (the strobe bench of the 16-row macro does the same).
let data_now = $slide_data
let search_now = $slide_search
set base_data = "$&data_now"
set base_search = "$&search_now"
set low_shift = 0
set high_shift = 0.15
set low_crossing = $crossing
set high_crossing = $crossing_b
if mn0_test > half
  set low_shift = -0.3
  set low_crossing = -1
end
if mn2_test < half
  set high_shift = 0.3
  set high_crossing = -1
end
let slide_stop = stn_1 + 1.2n
set slide_stop = "$&slide_stop"
let slide_read = stn_1 + 1.1n
set slide_read = "$&slide_read"
set half = "$&half"
set trial = 0
repeat 5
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
  alter $slide_data = $&value
  let value = $base_search + shift
  alter $slide_search = $&value
  set shift_now = "$&shift"
  tran 20p $slide_stop 0 20p uic
  let slide_diff = v(xmacro.ml1) - v(xmacro.xrow1.rl)
  let slide_clk = -1
  let slide_crossing = -1
  let slide_mn = -1
  meas tran slide_clk when v(clk)=$half rise=1
  meas tran slide_crossing when slide_diff=0 fall=1 td=10n
  meas tran slide_mn find v(mn1) at=$slide_read
  let slide_ns = 1e9*(slide_crossing - slide_clk)
  if slide_clk < 0 | slide_crossing < slide_clk | slide_mn < -0.5
    echo "bank_strobe: slide $trial found no crossing or answer"
    set ok = 0
  end
  if slide_mn > $half
    set high_shift = $shift_now
    set high_crossing = "$&slide_ns"
  else
    set low_shift = $shift_now
    set low_crossing = "$&slide_ns"
  end
  destroy
end
if $low_crossing < 0 | $high_crossing < 0
  echo "bank_strobe: sliding row 1 did not bracket the flip of its amplifier at tT"
  set ok = 0
end
if $ok = 0
  echo "bank_strobe: run void"
  quit 1
end
setplot tran1
let sampling_ns = ($low_crossing + $high_crossing)/2
let sampling_spread_ns = ($high_crossing - $low_crossing)/2
let tt_over_crossing = sampling_ns/$crossing
let tt_over_shifted = sampling_ns/$crossing_b
let sampling_lag_ps = 1000*(sampling_ns - tt_ns)

echo "crossing_ns = $crossing"
echo "shifted_crossing_ns = $crossing_b"
echo "tt_ns = $&tt_ns"
echo "tn_ns = $&tn_ns"
echo "tl_ns = $&tl_ns"
echo "late_ratio = $&late_ratio"
echo "sampling_ns = $&sampling_ns"
echo "sampling_spread_ns = $&sampling_spread_ns"
echo "sampling_lag_ps = $&sampling_lag_ps"
echo "tt_edge_over_crossing = $&tt_edge_over_crossing"
echo "tt_over_crossing = $&tt_over_crossing"
echo "tt_over_shifted = $&tt_over_shifted"
echo "flagged_shifted = $&flagged_shifted"
echo "flagged_others = $&flagged_others"
echo "wrong_bits = $&wrong_bits"
echo "sl_ns = $&sl_ns"
echo "sl_start_ns = $&sl_start_ns"
echo "foot_ns = $&foot_ns"
echo "foot_on_ns = $&foot_on_ns"
echo "foot_lead_ps = $&foot_lead_ps"
echo "vsr_onebit_mv = $&vsr_onebit_mv"
.endc
