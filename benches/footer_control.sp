* Control of the footer bench: standby over 100 us, then the searches
.control
set num_threads=1

* standby
alterparam tsearch=1m
reset
tran 1u 100u
meas tran vsr_mid find v(vsrf) at=50u
meas tran vsr_end find v(vsrf) at=100u
meas tran pre_f find $precharge_with at=100u
meas tran pre_n find $precharge_without at=100u
meas tran supply_f find i(vsupf) at=100u
meas tran supply_n find i(vsupn) at=100u
meas tran pre_mid_f find $precharge_with at=50u
meas tran pre_mid_n find $precharge_without at=50u
let vsr_drift = abs(vsr_end - vsr_mid)
let leak_drift = max(abs(pre_f / pre_mid_f - 1), abs(pre_n / pre_mid_n - 1))
if vsr_drift > 0.5m
  echo "footer: VSR still moving in standby, $&vsr_drift V over the last 50 us"
  quit 1
end
if leak_drift > 0.01
  echo "footer: ML leakage still moving in standby, by $&leak_drift over the last 50 us"
  quit 1
end
let standby_ml_with_pa = pre_f * 1e12
let standby_ml_without_pa = pre_n * 1e12
let standby_ratio = standby_ml_without_pa / standby_ml_with_pa
let standby_row_supply_with_na = -supply_f * 1e9
let standby_row_supply_without_na = -supply_n * 1e9
let standby_vsr_mv = vsr_end * 1000
echo "standby_ml_leak_with_pa = $&standby_ml_with_pa"
echo "standby_ml_leak_without_pa = $&standby_ml_without_pa"
echo "standby_leak_ratio = $&standby_ratio"
echo "standby_row_supply_with_na = $&standby_row_supply_with_na"
echo "standby_row_supply_without_na = $&standby_row_supply_without_na"
echo "standby_vsr_mv = $&standby_vsr_mv"

* searches: stored word, bit 0 flipped, every bit flipped
alterparam tsearch=2n
reset
tran 10p 26n
meas tran supply find v(vddf) at=1n
let half = supply / 2
let tenth = supply / 10

* Droop of the matching line where STL starts. Its leakage part is ML's fall rate over the quiet
* stretch from 0.3 ns after the search lines' midpoint to 30 ps before STN, times the time that ML
* has floated from PREB's midpoint to STL.
meas tran release find time when v(preb_src)=$&half rise=1
meas tran sl_mid_f find time when v(sl1f)=$&half rise=1
meas tran sl_mid_n find time when v(sl1n)=$&half rise=1
meas tran stn_f find time when v(stnf)=$&tenth rise=1
meas tran stn_n find time when v(stnn)=$&tenth rise=1
meas tran stl_f find time when v(stlf)=$&tenth rise=1
meas tran stl_n find time when v(stln)=$&tenth rise=1
meas tran ml_stl_f find v(mlf) at=$&stl_f
meas tran ml_stl_n find v(mln) at=$&stl_n
let quiet_f = sl_mid_f + 0.3n
let quiet_n = sl_mid_n + 0.3n
meas tran quiet_start_f find v(mlf) at=$&quiet_f
let quiet_end_time_f = stn_f - 30p
let quiet_end_time_n = stn_n - 30p
meas tran quiet_end_f find v(mlf) at=$&quiet_end_time_f
meas tran quiet_start_n find v(mln) at=$&quiet_n
meas tran quiet_end_n find v(mln) at=$&quiet_end_time_n
let rate_f = (quiet_start_f - quiet_end_f) / (quiet_end_time_f - quiet_f)
let rate_n = (quiet_start_n - quiet_end_n) / (quiet_end_time_n - quiet_n)
* from ML as the search lines pass their midpoint, after PREB's release has coupled into it
meas tran ml_start_f find v(mlf) at=$&sl_mid_f
meas tran ml_start_n find v(mln) at=$&sl_mid_n
let droop_with_mv = (ml_start_f - ml_stl_f) * 1000
let droop_without_mv = (ml_start_n - ml_stl_n) * 1000
let droop_leak_with_mv = rate_f * (stl_f - release) * 1000
let droop_leak_without_mv = rate_n * (stl_n - release) * 1000

* one-bit miss: ML reaching VREF after the flipped bit's search line passes its midpoint
meas tran miss_sl_f find time when v(slb0f)=$&half rise=1
meas tran miss_sl_n find time when v(slb0n)=$&half rise=1
meas tran miss_ml_f find time when v(mlf)=v(vreff) fall=1
meas tran miss_ml_n find time when v(mln)=v(vrefn) fall=1
let cross_with_ps = (miss_ml_f - miss_sl_f) * 1e12
let cross_without_ps = (miss_ml_n - miss_sl_n) * 1e12
let cross_ratio = cross_with_ps / cross_without_ps

* VSR in the one-bit and the 16-bit miss
meas tran all_sl_f find time when v(slb1f)=$&half rise=1
let miss_from = miss_sl_f - 0.3n
let miss_to = miss_sl_f + 2.8n
let all_from = all_sl_f - 0.3n
let all_to = all_sl_f + 2.8n
meas tran vsr_onebit max v(vsrf) from=$&miss_from to=$&miss_to
meas tran vsr_all max v(vsrf) from=$&all_from to=$&all_to
let vsr_onebit_mv = vsr_onebit * 1000
let vsr_allmiss_mv = vsr_all * 1000

echo "droop_with_mv = $&droop_with_mv"
echo "droop_without_mv = $&droop_without_mv"
echo "droop_leak_with_mv = $&droop_leak_with_mv"
echo "droop_leak_without_mv = $&droop_leak_without_mv"
echo "cross_with_ps = $&cross_with_ps"
echo "cross_without_ps = $&cross_without_ps"
echo "cross_ratio = $&cross_ratio"
echo "vsr_onebit_mv = $&vsr_onebit_mv"
echo "vsr_allmiss_mv = $&vsr_allmiss_mv"
.endc
