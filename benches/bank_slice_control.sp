* Control of the bank's slice: the waveforms for benches/searches.py, FOOT's edge and VSR's highest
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
let mn0 = v(mn0)
let mn1 = v(mn1)
let mn2 = v(mn2)
let mn3 = v(mn3)
let rl0 = v(xmacro.xrow0.rl)
let rl1 = v(xmacro.xrow1.rl)
let rl2 = v(xmacro.xrow2.rl)
let rl3 = v(xmacro.xrow3.rl)
let mt0 = v(mt0)
let mt1 = v(mt1)
let mt2 = v(mt2)
let mt3 = v(mt3)
let wl0 = v(xmacro.wl0)
let wl1 = v(xmacro.wl1)
let wl2 = v(xmacro.wl2)
let wl3 = v(xmacro.wl3)
wrdata fine.txt clk vddm se test stn stl vref sl0 slb0 ml0 ml1 ml2 ml3 mn0 mn1 mn2 mn3 rl0 rl1 rl2 rl3 mt0 mt1 mt2 mt3 wl0 wl1 wl2 wl3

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

* VSR of the four rows at its highest over the run, searches and idle cycles alike
meas tran vsr0_high max v(xmacro.vsr0)
meas tran vsr1_high max v(xmacro.vsr1)
meas tran vsr2_high max v(xmacro.vsr2)
meas tran vsr3_high max v(xmacro.vsr3)
let vsr_high_mv = 1000*vsr0_high
if vsr1_high > vsr0_high
  let vsr_high_mv = 1000*vsr1_high
end
if 1000*vsr2_high > vsr_high_mv
  let vsr_high_mv = 1000*vsr2_high
end
if 1000*vsr3_high > vsr_high_mv
  let vsr_high_mv = 1000*vsr3_high
end
echo "foot_ns = $&foot_ns"
echo "foot_on_ns = $&foot_on_ns"
echo "vsr_high_mv = $&vsr_high_mv"
.endc
