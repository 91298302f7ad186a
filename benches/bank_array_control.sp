* Control of the bank bench: the waveforms for benches/searches.py, FOOT's edge and VSR's highest
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage time space totiter traniter tranpoints trantime

* fine: every time point
let clk = v(clk)
let vddm = v(vddm)
let se = v(se)
let test = v(test)
let stn = v(xmacro.stn)
let stl = v(xmacro.stl)
let vref = v(vref)
let sl0 = v(xmacro.sl0)
let slb0 = v(xmacro.slb0)
let ml0 = v(xmacro.ml0)
let ml1 = v(xmacro.ml1)
let ml2 = v(xmacro.ml2)
let ml3 = v(xmacro.ml3)
let ml4 = v(xmacro.ml4)
let ml5 = v(xmacro.ml5)
let ml6 = v(xmacro.ml6)
let ml7 = v(xmacro.ml7)
let ml8 = v(xmacro.ml8)
let ml9 = v(xmacro.ml9)
let ml10 = v(xmacro.ml10)
let ml11 = v(xmacro.ml11)
let ml12 = v(xmacro.ml12)
let ml13 = v(xmacro.ml13)
let ml14 = v(xmacro.ml14)
let ml15 = v(xmacro.ml15)
let ml16 = v(xmacro.ml16)
let ml17 = v(xmacro.ml17)
let ml18 = v(xmacro.ml18)
let ml19 = v(xmacro.ml19)
let ml20 = v(xmacro.ml20)
let ml21 = v(xmacro.ml21)
let ml22 = v(xmacro.ml22)
let ml23 = v(xmacro.ml23)
let ml24 = v(xmacro.ml24)
let ml25 = v(xmacro.ml25)
let ml26 = v(xmacro.ml26)
let ml27 = v(xmacro.ml27)
let ml28 = v(xmacro.ml28)
let ml29 = v(xmacro.ml29)
let ml30 = v(xmacro.ml30)
let ml31 = v(xmacro.ml31)
let mn0 = v(mn0)
let mn1 = v(mn1)
let mn2 = v(mn2)
let mn3 = v(mn3)
let mn4 = v(mn4)
let mn5 = v(mn5)
let mn6 = v(mn6)
let mn7 = v(mn7)
let mn8 = v(mn8)
let mn9 = v(mn9)
let mn10 = v(mn10)
let mn11 = v(mn11)
let mn12 = v(mn12)
let mn13 = v(mn13)
let mn14 = v(mn14)
let mn15 = v(mn15)
let mn16 = v(mn16)
let mn17 = v(mn17)
let mn18 = v(mn18)
let mn19 = v(mn19)
let mn20 = v(mn20)
let mn21 = v(mn21)
let mn22 = v(mn22)
let mn23 = v(mn23)
let mn24 = v(mn24)
let mn25 = v(mn25)
let mn26 = v(mn26)
let mn27 = v(mn27)
let mn28 = v(mn28)
let mn29 = v(mn29)
let mn30 = v(mn30)
let mn31 = v(mn31)
let rl0 = v(xmacro.xrow0.rl)
let rl1 = v(xmacro.xrow1.rl)
let rl2 = v(xmacro.xrow2.rl)
let rl3 = v(xmacro.xrow3.rl)
let rl4 = v(xmacro.xrow4.rl)
let rl5 = v(xmacro.xrow5.rl)
let rl6 = v(xmacro.xrow6.rl)
let rl7 = v(xmacro.xrow7.rl)
let rl8 = v(xmacro.xrow8.rl)
let rl9 = v(xmacro.xrow9.rl)
let rl10 = v(xmacro.xrow10.rl)
let rl11 = v(xmacro.xrow11.rl)
let rl12 = v(xmacro.xrow12.rl)
let rl13 = v(xmacro.xrow13.rl)
let rl14 = v(xmacro.xrow14.rl)
let rl15 = v(xmacro.xrow15.rl)
let rl16 = v(xmacro.xrow16.rl)
let rl17 = v(xmacro.xrow17.rl)
let rl18 = v(xmacro.xrow18.rl)
let rl19 = v(xmacro.xrow19.rl)
let rl20 = v(xmacro.xrow20.rl)
let rl21 = v(xmacro.xrow21.rl)
let rl22 = v(xmacro.xrow22.rl)
let rl23 = v(xmacro.xrow23.rl)
let rl24 = v(xmacro.xrow24.rl)
let rl25 = v(xmacro.xrow25.rl)
let rl26 = v(xmacro.xrow26.rl)
let rl27 = v(xmacro.xrow27.rl)
let rl28 = v(xmacro.xrow28.rl)
let rl29 = v(xmacro.xrow29.rl)
let rl30 = v(xmacro.xrow30.rl)
let rl31 = v(xmacro.xrow31.rl)
let mt0 = v(mt0)
let mt1 = v(mt1)
let mt2 = v(mt2)
let mt3 = v(mt3)
let mt4 = v(mt4)
let mt5 = v(mt5)
let mt6 = v(mt6)
let mt7 = v(mt7)
let mt8 = v(mt8)
let mt9 = v(mt9)
let mt10 = v(mt10)
let mt11 = v(mt11)
let mt12 = v(mt12)
let mt13 = v(mt13)
let mt14 = v(mt14)
let mt15 = v(mt15)
let mt16 = v(mt16)
let mt17 = v(mt17)
let mt18 = v(mt18)
let mt19 = v(mt19)
let mt20 = v(mt20)
let mt21 = v(mt21)
let mt22 = v(mt22)
let mt23 = v(mt23)
let mt24 = v(mt24)
let mt25 = v(mt25)
let mt26 = v(mt26)
let mt27 = v(mt27)
let mt28 = v(mt28)
let mt29 = v(mt29)
let mt30 = v(mt30)
let mt31 = v(mt31)
let wl0 = v(xmacro.wl0)
let wl1 = v(xmacro.wl1)
let wl2 = v(xmacro.wl2)
let wl3 = v(xmacro.wl3)
let wl4 = v(xmacro.wl4)
let wl5 = v(xmacro.wl5)
let wl6 = v(xmacro.wl6)
let wl7 = v(xmacro.wl7)
let wl8 = v(xmacro.wl8)
let wl9 = v(xmacro.wl9)
let wl10 = v(xmacro.wl10)
let wl11 = v(xmacro.wl11)
let wl12 = v(xmacro.wl12)
let wl13 = v(xmacro.wl13)
let wl14 = v(xmacro.wl14)
let wl15 = v(xmacro.wl15)
let wl16 = v(xmacro.wl16)
let wl17 = v(xmacro.wl17)
let wl18 = v(xmacro.wl18)
let wl19 = v(xmacro.wl19)
let wl20 = v(xmacro.wl20)
let wl21 = v(xmacro.wl21)
let wl22 = v(xmacro.wl22)
let wl23 = v(xmacro.wl23)
let wl24 = v(xmacro.wl24)
let wl25 = v(xmacro.wl25)
let wl26 = v(xmacro.wl26)
let wl27 = v(xmacro.wl27)
let wl28 = v(xmacro.wl28)
let wl29 = v(xmacro.wl29)
let wl30 = v(xmacro.wl30)
let wl31 = v(xmacro.wl31)
wrdata fine.txt clk vddm se test stn stl vref sl0 slb0 ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 ml16 ml17 ml18 ml19 ml20 ml21 ml22 ml23 ml24 ml25 ml26 ml27 ml28 ml29 ml30 ml31 mn0 mn1 mn2 mn3 mn4 mn5 mn6 mn7 mn8 mn9 mn10 mn11 mn12 mn13 mn14 mn15 mn16 mn17 mn18 mn19 mn20 mn21 mn22 mn23 mn24 mn25 mn26 mn27 mn28 mn29 mn30 mn31 rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7 rl8 rl9 rl10 rl11 rl12 rl13 rl14 rl15 rl16 rl17 rl18 rl19 rl20 rl21 rl22 rl23 rl24 rl25 rl26 rl27 rl28 rl29 rl30 rl31 mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8 mt9 mt10 mt11 mt12 mt13 mt14 mt15 mt16 mt17 mt18 mt19 mt20 mt21 mt22 mt23 mt24 mt25 mt26 mt27 mt28 mt29 mt30 mt31 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31

* FOOT in the first search, from the clock edge that starts it: 50% and fully on (90%)
meas tran supply find v(vddm) at=1n
let half = supply/2
let ninety = 0.9*supply
meas tran foot_mid when v(xmacro.foot)=$&half rise=1
meas tran foot_on when v(xmacro.foot)=$&ninety rise=1
let edge_from = foot_mid - 2n
meas tran clk_edge when v(clk)=$&half rise=1 td=$&edge_from
let foot_ns = 1e9*(foot_mid - clk_edge)
let foot_on_ns = 1e9*(foot_on - clk_edge)

* VSR of the 32 rows at its highest over the run, searches and idle cycles alike
let vsr_high_mv = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran vsr_high_$row max v(xmacro.vsr$row)
  if 1000*vsr_high_$row > vsr_high_mv
    let vsr_high_mv = 1000*vsr_high_$row
  end
end
echo "foot_ns = $&foot_ns"
echo "foot_on_ns = $&foot_on_ns"
echo "vsr_high_mv = $&vsr_high_mv"
.endc
