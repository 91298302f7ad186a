* sa_offset: sense-amplifier input offset by slow input ramp

.include cells/ref_line.sp

.param ramp=1 step=0 center=0

* supplies, the amplifier on its own source for energy
VDD vdd 0 {vdd}
VDUT vdd_dut 0 {vdd}
VSS vss 0 0

* reference line, charged from VREF between strobes as in the row
VREFSRC ref_src 0 {0.5*vdd}
RREF ref_src ref 5k
XDECAP ref vss vref_decap
XREF rl ref preb vdd vss ref_line
CRL rl vss 11f

* The input is a line of the same build, charged to the ramp between strobes, so that both
* inputs float and carry equal kicks at the decision as ML and RL do in the row.
* Ramp from -60 mV to +60 mV at 0.5 mV a decision. A second run (ramp=0, step=1) puts 20 mV
* steps around the trip point found.
VINRAMP in_mid 0 PWL(0 {0.5*vdd+center-0.06*ramp} 5n {0.5*vdd+center-0.06*ramp}
+ 365n {0.5*vdd+center+0.06*ramp})
VINSTEP in_src in_mid PWL(0 0 4.5n 0 4.6n {-0.02*step} 9.5n {-0.02*step} 9.6n {0.02*step}
+ 14.5n {0.02*step} 14.6n {-0.02*step})
RIN in_src in_line 1k
XIN in in_line preb vdd vss ref_line
CIN in vss 11f

* Strobe, 300 ps pulses every 1.5 ns. The lines are released 100 ps before each strobe and
* recharged for 0.9 ns after it.
VSTB stb_src 0 PULSE(0 {vdd} 1n 60p 60p 300p 1.5n)
RSTB stb_src stb 200
VPREB preb_src 0 PULSE(0 {vdd} 0.9n 60p 60p 540p 1.5n)
RPREB preb_src preb 200

* amplifier and its load
XSA out in rl stb vdd_dut vss sense_amp
XLOAD out vss vss vdd vdd out_buf sky130_fd_sc_hd__buf_2
CLOAD out_buf vss 5f

.ic v(out)=0 v(xsa.outb)={vdd}

.control
set num_threads=1
save v(out) v(in) v(rl) v(vdd) i(vdut)
tran 10p 367n

* supply and start state
meas tran vdd_v avg v(vdd) from=0.2n to=0.8n
let half = vdd_v/2
meas tran out_start max v(out) from=1.5n to=4.9n
if out_start > half
  echo "sa_offset: latch did not start low"
  quit 1
end

* first decision with IN above the trip point, read at the strobe's start
let t_set = -1
meas tran t_set when v(out)=$&half rise=1
if t_set < 5n | t_set > 365.5n
  echo "sa_offset: output did not go high on the ramp"
  quit 1
end
let t_strobe = 1n + floor((t_set - 1n)/1.5n)*1.5n
let in_diff = v(in) - v(rl)
meas tran diff_at_strobe find in_diff at=$&t_strobe
let offset_mv = 1000*diff_at_strobe
print offset_mv

* energy over ten decisions far below the trip point
meas tran q_ten integ i(vdut) from=7n to=22n
let energy_fj = -1e15*vdd_v*q_ten/10
print energy_fj

* decision times at 20 mV either side of the trip point, from the strobe's 50% point
let center_v = diff_at_strobe
alterparam ramp = 0
alterparam step = 1
alterparam center = $&center_v
reset
tran 10p 20n
meas tran vdd_w avg v(vdd) from=0.2n to=0.8n
let half = vdd_w/2
let t_up = -1
let t_down = -1
meas tran low_before max v(out) from=8.5n to=9.9n
meas tran t_up when v(out)=$&half rise=1 td=9.9n
meas tran t_down when v(out)=$&half fall=1 td=15.9n
if low_before > half | t_up < 10n | t_down < 15.9n
  echo "sa_offset: no decision on the 20 mV steps"
  quit 1
end
let decision_up_ps = 1e12*(t_up - 10.03n)
let decision_down_ps = 1e12*(t_down - 16.03n)
print decision_up_ps decision_down_ps
.endc

.end
