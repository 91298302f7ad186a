Bank array: the whole 32-row bank with its controller, a tag written into every row and every row's tag searched

* include
.include $ROOT/cells/dabtag_bank32.sp
.include $ROOT/cells/dabtag_row32.sp
.include $ROOT/benches/bank_harness.sp
.include $ROOT/benches/bank_array_controller.sp
.include $ROOT/build/stimulus/bank_array.sp
.include $ROOT/build/bank/bank_array_state.sp

* macro
XMACRO CLK TEST SE WE K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15 WSEL16 WSEL17 WSEL18 WSEL19 WSEL20 WSEL21 WSEL22 WSEL23 WSEL24 WSEL25 WSEL26 WSEL27 WSEL28 WSEL29 WSEL30 WSEL31 MN0 MN1 MN2 MN3 MN4 MN5 MN6 MN7 MN8 MN9 MN10 MN11 MN12 MN13 MN14 MN15 MN16 MN17 MN18 MN19 MN20 MN21 MN22 MN23 MN24 MN25 MN26 MN27 MN28 MN29 MN30 MN31 MT0 MT1 MT2 MT3 MT4 MT5 MT6 MT7 MT8 MT9 MT10 MT11 MT12 MT13 MT14 MT15 MT16 MT17 MT18 MT19 MT20 MT21 MT22 MT23 MT24 MT25 MT26 MT27 MT28 MT29 MT30 MT31 VREF VDDM VSS dabtag_bank32

* probe
.save v(clk) v(vddm) v(se) v(test) v(xmacro.stn) v(xmacro.stl) v(vref) v(xmacro.sl0)
+ v(xmacro.slb0) v(xmacro.foot) v(xmacro.ml0) v(mn0) v(mt0) v(xmacro.xrow0.rl) v(xmacro.wl0) v(xmacro.vsr0)
+ v(xmacro.ml1) v(mn1) v(mt1) v(xmacro.xrow1.rl) v(xmacro.wl1) v(xmacro.vsr1) v(xmacro.ml2) v(mn2)
+ v(mt2) v(xmacro.xrow2.rl) v(xmacro.wl2) v(xmacro.vsr2) v(xmacro.ml3) v(mn3) v(mt3) v(xmacro.xrow3.rl)
+ v(xmacro.wl3) v(xmacro.vsr3) v(xmacro.ml4) v(mn4) v(mt4) v(xmacro.xrow4.rl) v(xmacro.wl4) v(xmacro.vsr4)
+ v(xmacro.ml5) v(mn5) v(mt5) v(xmacro.xrow5.rl) v(xmacro.wl5) v(xmacro.vsr5) v(xmacro.ml6) v(mn6)
+ v(mt6) v(xmacro.xrow6.rl) v(xmacro.wl6) v(xmacro.vsr6) v(xmacro.ml7) v(mn7) v(mt7) v(xmacro.xrow7.rl)
+ v(xmacro.wl7) v(xmacro.vsr7) v(xmacro.ml8) v(mn8) v(mt8) v(xmacro.xrow8.rl) v(xmacro.wl8) v(xmacro.vsr8)
+ v(xmacro.ml9) v(mn9) v(mt9) v(xmacro.xrow9.rl) v(xmacro.wl9) v(xmacro.vsr9) v(xmacro.ml10) v(mn10)
+ v(mt10) v(xmacro.xrow10.rl) v(xmacro.wl10) v(xmacro.vsr10) v(xmacro.ml11) v(mn11) v(mt11) v(xmacro.xrow11.rl)
+ v(xmacro.wl11) v(xmacro.vsr11) v(xmacro.ml12) v(mn12) v(mt12) v(xmacro.xrow12.rl) v(xmacro.wl12) v(xmacro.vsr12)
+ v(xmacro.ml13) v(mn13) v(mt13) v(xmacro.xrow13.rl) v(xmacro.wl13) v(xmacro.vsr13) v(xmacro.ml14) v(mn14)
+ v(mt14) v(xmacro.xrow14.rl) v(xmacro.wl14) v(xmacro.vsr14) v(xmacro.ml15) v(mn15) v(mt15) v(xmacro.xrow15.rl)
+ v(xmacro.wl15) v(xmacro.vsr15) v(xmacro.ml16) v(mn16) v(mt16) v(xmacro.xrow16.rl) v(xmacro.wl16) v(xmacro.vsr16)
+ v(xmacro.ml17) v(mn17) v(mt17) v(xmacro.xrow17.rl) v(xmacro.wl17) v(xmacro.vsr17) v(xmacro.ml18) v(mn18)
+ v(mt18) v(xmacro.xrow18.rl) v(xmacro.wl18) v(xmacro.vsr18) v(xmacro.ml19) v(mn19) v(mt19) v(xmacro.xrow19.rl)
+ v(xmacro.wl19) v(xmacro.vsr19) v(xmacro.ml20) v(mn20) v(mt20) v(xmacro.xrow20.rl) v(xmacro.wl20) v(xmacro.vsr20)
+ v(xmacro.ml21) v(mn21) v(mt21) v(xmacro.xrow21.rl) v(xmacro.wl21) v(xmacro.vsr21) v(xmacro.ml22) v(mn22)
+ v(mt22) v(xmacro.xrow22.rl) v(xmacro.wl22) v(xmacro.vsr22) v(xmacro.ml23) v(mn23) v(mt23) v(xmacro.xrow23.rl)
+ v(xmacro.wl23) v(xmacro.vsr23) v(xmacro.ml24) v(mn24) v(mt24) v(xmacro.xrow24.rl) v(xmacro.wl24) v(xmacro.vsr24)
+ v(xmacro.ml25) v(mn25) v(mt25) v(xmacro.xrow25.rl) v(xmacro.wl25) v(xmacro.vsr25) v(xmacro.ml26) v(mn26)
+ v(mt26) v(xmacro.xrow26.rl) v(xmacro.wl26) v(xmacro.vsr26) v(xmacro.ml27) v(mn27) v(mt27) v(xmacro.xrow27.rl)
+ v(xmacro.wl27) v(xmacro.vsr27) v(xmacro.ml28) v(mn28) v(mt28) v(xmacro.xrow28.rl) v(xmacro.wl28) v(xmacro.vsr28)
+ v(xmacro.ml29) v(mn29) v(mt29) v(xmacro.xrow29.rl) v(xmacro.wl29) v(xmacro.vsr29) v(xmacro.ml30) v(mn30)
+ v(mt30) v(xmacro.xrow30.rl) v(xmacro.wl30) v(xmacro.vsr30) v(xmacro.ml31) v(mn31) v(mt31) v(xmacro.xrow31.rl)
+ v(xmacro.wl31) v(xmacro.vsr31)

* run
.tran 0.1n 665.5n 0 0.5n uic
.include $ROOT/benches/bank_array_control.sp
.end
