* Harness of the bank's benches: supplies, clock and reference

* supplies: the macro apart, for its energy
* Supply nodes are not named VDD: ngspice can turn that name into the parameter on a long instance line.
VMACRO VDDM 0 {vdd}
VLOGIC VDDL 0 {vdd}
VGND VSS 0 0

* 100 MHz clock through 50 Ohm with 50 ps edges, low (precharge) first
VCLK CLKS 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
RCLK CLKS CLK 50

* reference at half the supply through 5 kOhm, settled at the start (the state include)
VREFS VREFS 0 {0.5*vdd}
RREF VREFS VREF 5k
