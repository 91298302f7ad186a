Model block: trip point of the sense amplifier and its sensitivity to each device's threshold
.include @HEADER@
.include @NETLIST@

VDD vdd 0 {vdd}
VSS vss 0 0

* reference line charged from VREF through its 5 kOhm, as in the row
VREFSRC ref_src 0 {0.5*vdd}
RREF ref_src ref 5k
XDECAP ref vss vref_decap
XREF rl ref preb vdd vss ref_line
CRL rl vss 16.8f

* The input is a line of the same build charged to VREF plus the step under test, so that both
* inputs float and take equal kicks, as ML and RL do in the row.
VIN in_src 0 {0.5*vdd}
RIN in_src in_line 1k
XIN in in_line preb vdd vss ref_line
CIN in vss 16.8f

* Falling input for the sampling instant: a constant current that the control section starts at
* different times, so that the input crosses RL before or after the amplifier samples it
IIN in 0 PULSE(0 0 1n 10p 10p 5n 10n)

* lines released at 1.0 ns, one strobe from 1.1 ns with the rise that STN has in the row
VPREB preb_src 0 PWL(0 0 1n 0 1.06n {vdd})
RPREB preb_src preb 200
VSTB stb_src 0 PWL(0 0 1.1n 0 @STROBE_TOP@ {vdd} 1.6n {vdd} 1.66n 0)
RSTB stb_src stb 200

XSA out in rl stb vdd vss sense_amp
CLOAD out vss 5f
.ic v(out)=0 v(xsa.outb)={vdd}

.control
set num_threads=1
let half_value = @VDD@/2
set half = "$&half_value"
@CONTROL@
.endc
.end
