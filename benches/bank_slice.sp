Bank slice: four rows of the 32-row bank, row 2's stacks at +150 mV: test mode, then searches with row 2 fused

* include
.include $ROOT/cells/dabtag_bank32_slice.sp
.include $ROOT/cells/dabtag_row32.sp
.include $ROOT/benches/bank_harness.sp
.include $ROOT/benches/bank_controller.sp
.include $ROOT/build/stimulus/bank_slice.sp
.include $ROOT/build/bank/bank_slice_state.sp

* macro
XMACRO CLK TEST SE WE K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WSEL0 WSEL1 WSEL2 WSEL3 MN0 MN1 MN2 MN3 MT0 MT1 MT2 MT3 VREF VDDM VSS dabtag_bank32_slice

* probe
.save v(clk) v(vddm) v(se) v(test) v(xmacro.stn) v(xmacro.stl) v(vref) v(xmacro.sl0) v(xmacro.slb0)
+ v(xmacro.ml0) v(xmacro.ml1) v(xmacro.ml2) v(xmacro.ml3) v(mn0) v(mn1) v(mn2) v(mn3)
+ v(xmacro.xrow0.rl) v(xmacro.xrow1.rl) v(xmacro.xrow2.rl) v(xmacro.xrow3.rl) v(mt0) v(mt1) v(mt2) v(mt3)
+ v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.foot)
+ v(xmacro.vsr0) v(xmacro.vsr1) v(xmacro.vsr2) v(xmacro.vsr3)

* run
.tran 0.1n 475.5n 0 0.5n uic
.include $ROOT/benches/bank_slice_control.sp
.end
