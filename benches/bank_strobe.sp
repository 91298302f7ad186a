Bank strobe bench: the loaded four-row slice searched in test mode and in use, row 2 at +150 mV

* include
.include $ROOT/cells/dabtag_bank32_slice.sp
.include $ROOT/cells/dabtag_row32.sp
.include $ROOT/benches/bank_harness.sp
.include $ROOT/benches/bank_strobe_stimulus.sp
.include $ROOT/build/bank/bank_strobe_state.sp

* macro
XMACRO CLK TEST SE WE K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WSEL0 WSEL1 WSEL2 WSEL3 MN0 MN1 MN2 MN3 MT0 MT1 MT2 MT3 VREF VDDM VSS dabtag_bank32_slice

* probe
.save v(clk) v(vddm) v(vref) v(xmacro.sl1) v(xmacro.foot) v(xmacro.stn) v(xmacro.stl) v(xmacro.vsr0)
+ v(xmacro.ml0) v(xmacro.ml1) v(xmacro.ml2) v(xmacro.xrow0.rl) v(xmacro.xrow1.rl) v(xmacro.xrow2.rl)
+ v(mn0) v(mn1) v(mn2) v(mn3) v(mt0) v(mt2)

* run
.tran 20p 26n 0 20p uic
.include $ROOT/benches/bank_strobe_control.sp
.end
