# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic simulations unless an entry says otherwise.

## Write-margin bench printed a vector instead of a number
The first write_margin run printed no `margin_mv`. The control section used `{vdd}`, which ngspice expands only in netlist lines, so the arithmetic produced a vector over time. The bench now measures the supply with `meas` and works from that scalar.

## Sense amplifier gave no decision at ss
The first StrongARM (3/0.3 input pair, 1/0.3 latch) never resolved 20 mV at ss, 1.60 V, -40 C, because the pair sits near threshold at a common mode of 0.8 V. The pair is now 8/0.15 with a 6 um tail, a lighter latch and a skewed NAND latch. It resolves 20 mV within a 300 ps strobe at ss, but not within 200 ps, so the strobe pulses are at least 300 ps wide.

## Kick residue on a floating match line
At ff, 12.6 mV of kick was still on a floating 45 fF match line 1 ns after an STN pulse, and 20 to 30 mV after 0.3 to 0.5 ns. The tail node recovered through subthreshold current only, and its resting level depended on how long the amplifier had been idle. A reset PMOS on the tail returns it within the pulse gap, which brings the residue to about 0 mV at 1 ns. The cost is a larger shift of the trip point (below) and some energy.

## Trip point above VREF
The input pair pulls charge off the 45 fF match line while VREF sits on 4 pF, so the amplifier decides as if ML were lower by 30 to 90 mV (mean +70 mV at tt, +29 mV at ss, +87 mV at ff in sa_offset). The error is toward "mismatch", the safe side for a mismatching line, and it moves the effective crossing by about 35 ps at ss. It is not fixed. The strobe chain and the model must use the real trip point rather than VREF.

## Hysteresis of the SR latch
With the latch output driving the upper device of the NAND stack, the amplifier's load followed the stored answer and gave 24 mV of hysteresis at ff. Driving the lower device cut it to 7.9 mV.

## Controller co-simulation limits
A d_cosim port wider than 32 bits stalls ngspice, because the Icarus shim keeps one 32-bit word a port, so the co-simulation top splits its inputs and outputs into ports of 32 bits or fewer in declaration order. A second Icarus d_cosim instance in one ngspice run crashes it, so each deck holds one controller. On an instance line of about 100 nodes, ngspice replaced a node named VDD by the parameter vdd and the controller's buffers lost their supply, so the decks name their supply nodes VDDL and VDDM.

## The controller stepped twice a clock cycle
In the first array run the controller took two operations a cycle and wrote only every other row. The clock's bridge into the co-simulation had thresholds at 0.3 and 0.7 of the supply, so every edge passed through the unknown state, and the controller's negedge blocks fired on 1 to x and again on x to 0. The bridge now has a single threshold at half the supply.

## Run time of the array benches
With any XSPICE device present ngspice lowers trtol from 7 to 1, and the whole array with its controller took 67 s of CPU per 10 ns cycle at tt, against 31 s without the controller. Setting xtrtol back to 7 ran 1.6 times faster, but then ngspice stepped back in time after clock events and the Icarus shim reported a time reversal, which voids a run. trtol stays at 1. The KLU solver ran the same stretch 1.65 times faster with no time reversal, so the configuration uses it.

## Kick of the sense amplifiers on the lines they read
In the first whole-array run at tt (array bench) a matching match line dropped by about 320 mV while the STN amplifier decided, and came back as the amplifier reset, then dropped again at STL. At the 50% point of STL it was still 49 mV low, which is what ml_droop reads. VREF dipped by about 25 mV at each strobe, against a budget of 10 mV, because 16 amplifiers kick it at once. Neither is fixed in the first cut. A smaller input pair would kick less but resolves too slowly at ss (see above), and more MIM on VREF costs area that is not yet planned.

## MIM load in the strobe chain did not track the match line
The first strobe stages discharged a sky130_fd_pr__cap_mim_m3_1 through the stack copy. The MIM moves by +15% at the high-capacitance corners and -14% at the low ones, while C_ML (junctions and gates) moves the other way with temperature, so their ratio swung by 1.5 times between ss and ff. Each stage is now loaded with copies of the devices that load ML (matching-cell stacks, sense-amplifier inputs) and a gate capacitor, which track C_ML within 1% at the five corners.

## Strobe too weak at ss
A 5/10 driver gave STN edges of about 250 ps at ss, the pulse peaked at 1.48 V and the sense amplifier did not resolve. The strobes now have a 1.5/4/10 taper, and the pulse is about 340 ps wide at tt.

## Clock buffer too slow
With four gates from CLK to PHI, SL reached 50% only 0.41 ns after CLK at tt, which pushed every strobe out. PHI, PREB and CKS are now each two gates from CLK, and SL reaches 50% at 0.28 ns.

## Latency of the half-supply detector
In each strobe stage the detector inverter takes 160 ps at tt from its node at VDD/2 to its output, about 310 ps at ss and about 100 ps at ff, because at 1.6 V and -40 C both of its devices are near threshold at mid-rail. tT over the nominal crossing then spread from 1.05 (ff) to 1.20 (ss), against a window of about 10%. At ss tT came after the crossing of the row with a +150 mV stack (1.007 of it), so that row would not be flagged.

## Sense amplifier at the nslow_pfast_cold corner
In the strobe bench at nslow_pfast_cold both amplifiers of a mismatching row read match. With ML near 0.1 V only the REF device conducts, an 8/0.15 nfet carries 40 uA at 0.8 V there, and the REF-side output fell only to about 0.5 V before the pulse ended, so the NAND latch never flipped. A 24 um tail fixed the amplifier alone but loaded STN by 370 fF and narrowed the pulses in the row. Removing the drain resets, a drain equalizer, a local strobe buffer, resized latches and a PMOS input pair (16 uA at fs, 0.8 uA at ss) were tried and rejected. The fix left open is a wider strobe pulse at the slow-NMOS corners.

## CMOS detector slow at ss
The DC trip of the first stage's CMOS detector was 0.72 V, but in a transient at ss its output crossed only when the node reached 0.43 V, because the near-threshold PMOS charged its own drain slowly. That cost 320 ps at ss against 100 ps at ff. Stage T now has a ratioed detector, a 2.0/0.15 NMOS on the node against a 1.0/0.15 PMOS load that is switched on only in the evaluate phase. It trips at 0.48 x VDD at ss and 0.44 x VDD at ff with 153 ps and 102 ps of latency, and tT over the nominal crossing now lies between 0.91 and 0.97 at the five corners. Because the sense amplifier's trip point lies above VREF, a nominal row still reads mismatch at tT at every corner in the strobe bench.

## Strobe drivers stalled on a heavier sense-amplifier tail
While a 24 um tail was tried in the sense amplifier, STN stalled near VDD/2, the end-of-phase latch was not set by STL at ss and MT stuck high. The strobe drivers were tapered up to 2/7/24, which also sharpens the edges into the 6 um tails that were kept.

## Row with a +150 mV stack not flagged at ss
In the strobe bench at ss the shifted row reads mismatch at tT although a sweep with an ideal strobe edge found it reading match until 0.78 to 0.82 ns and the nominal row reading mismatch from 0.66 to 0.70 ns. The cause is not settled. A slow STN edge into the 16 amplifier tails, which starts drawing charge from the match line before STN reaches 50%, is the leading suspect.

## Whole-array runs ran out of memory
The first full sign-off run started eleven whole-array runs (array at five corners, trim_mc with six samples) on eight cores, and the kernel killed them for lack of memory. Each such ngspice process holds about 3.7 GB from its start, almost all of it the kit's model cards, which are copied into every device instance because their parameters depend on the instance's size. Saving only the nodes that the figures read did not change this. Sign-off now runs at most five simulations at a time (`SIGNOFF_JOBS` in the Makefile), which keeps the worst case near 19 GB.

## Second circuit: reference line, tail and strobe chain
The first circuit compared each match line with VREF itself. Its amplifiers pulled the floating ML down by 100 to 320 mV while VREF, on 4 pF, hardly moved, and the tail reset to VDD delayed the pair's start, so a decision near the crossing was a race that the previous answer sometimes won. The second circuit gives every row a reference line RL, charged to VREF through a transmission gate while PREB is low and floating in evaluate. RL is built from the same devices as ML (lumped copies of the on data devices over off search devices, the off data devices, the two amplifiers' REF gates and the same wire), so the amplifiers' kick lands on both inputs alike and VREF only recharges the lines between searches. The amplifier lost its tail reset and gained two equal MIM capacitors from its strobe to its inputs (below). The strobe chain was written again by hand around one stage subcircuit.

The strobe bench holds the strobe chain, the clock buffer, two rows (row A nominal, row B with both devices of its column-0 stack 150 mV slow), fourteen row stand-ins with their own reference lines and amplifiers, so that VREF, PREB and the strobes carry sixteen rows, and a probe row. It runs a miss at tT after latches that hold a match, then a hit at tN and tL, so each amplifier decides against its previous answer both ways. The sampling instant at tT is found by sliding row B's crossing (its stack shift) in four short reruns until its STN amplifier flips, and tT is given over the nominal crossing at that instant. The probe row gives the kick left in ML - RL (both lines floating from VREF - 30 mV and VREF when STN fires) and C_RL over C_ML (both lines take the same 1 fC near VREF).

Steps at ss and nslow_pfast_cold on this bench (schematic; before-runs in scratch copies of the revision before this work, build folders named in the table):

| Step | Corner | Kick left in ML - reference, mV | VREF at a strobe, mV | Miss decision at tT, ps | tT over crossing at sampling | Shifted row at tT |
|---|---|---|---|---|---|---|
