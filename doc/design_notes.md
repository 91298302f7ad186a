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

## Test mode missed a row that misreads its own match
A row whose normal amplifier reads its own matching line as a miss at tT, while the late amplifier reads it right (MN = 0, MT = 1 in the matching search), set neither word, because the matching search only updated FAIL_WORD. In use such a row would miss its own tag. The matching search now sets SPEED_WORD where MN and MT differ, as the single-bit searches do. Note that a leaky row (MN = 1, MT = 0 in the matching search) now gets its SPEED_WORD bit as well as its FAIL_WORD bit. The late strobe can't repair it either way, and FAIL_WORD still says so. ctrl_bench has a row of each kind.

## Controller bench could not fail on several bugs
The old array model's slow row was slow in every bit and both stored values, so any one of the 32 searches, or either half of the test alone, flagged it. The model had no dead stack, and no request was ever queued behind a test. The model now keeps its faults per row, bit and stored value: a slow stack is in time only for tL, a dead stack misses tL too, and a whole row can be too slow for tL. It also has a normal amplifier that reads its own match as a miss, a late amplifier stuck at match, and a leaky row. The bench places one slow cell that only the first half of a test with 5a3c can see and one that only the complement half can see. It checks that READY is low at each of the 37 test cycles and that a search held from the edge that takes the test is taken exactly once, after it. A third controller gets the same requests and random MN and MT, changed ten times a cycle, and its SE, WE, TEST, K, D, WSEL and READY must equal the DUT's at every comparison in between. The trim benches' two passes rely on that independence.

## Array model too slow for repeated runs
The first version of the new model kept a pull-down time for every stack and searched the differing bits for the fastest one in a loop, called for every row in every cycle. One bench run took 3.1 s of vvp for 2551 cycles, which is too slow for a test that runs the bench eight times. The model now keeps one mask per row and stored value for slow and for dead stacks, and the check becomes a few vector operations. The same run took 0.9 s.

## Planted bugs in the controller
Each planted bug is a patch in tests/cases/ctrl_bugs/ that is applied to a scratch copy of rtl/. The counts below are the failures that ctrl_bench printed in the planted-bug test (`python3 -m pytest -s tests/test_ctrl_bugs.py`), which builds each copy with Icarus and requires a count above 0. The clean copy printed 0. The whole test takes about 9 s, and one bench run about 1.1 s.

| Patch | Bug | Failures |
|---|---|---|
| speed_last_search | single-bit searches overwrite SPEED_WORD, so only the last of the 32 flags a row | 3 |
| speed_first_half | single-bit searches set SPEED_WORD only in the first half | 2 |
| fail_single_bit_removed | single-bit searches no longer set FAIL_WORD | 3 |
| ready_stuck_high | READY stays high through test mode | 556 |
| request_during_test | a request is launched at the last test edge while READY is low, and taken again at the next one | 6 |
| matching_search_no_speed | the matching search sets FAIL_WORD alone | 3 |
| macro_depends_on_mt | test mode stops launching once FAIL_WORD is all ones | 419 |

The last bug is caught only by the comparison with the controller that sees random MN and MT, since FAIL_WORD never fills in the DUT.

## Cross-coupling contacts in cam10t
The first cam10t placed both gate contacts of the cross-coupled pair between the two gate lines, 0.19 um from the pull-up diffusion, each with 0.05 um of poly on three sides. Magic and KLayout found three rules broken: licon.8a wants 0.08 um of poly on both sides in one direction, licon.9 with psdm.5a keeps a poly contact 0.235 um from P diffusion (not 0.19 as from N diffusion), and the upper pad came within 0.16 um of the pull-ups' 0.25 um gate ends (poly.2). The pads now take their 0.08 um along y and sit lower, and the pull-ups moved up by 0.3 um, which cost 0.25 um of cell height.

## Search-gate contacts next to the substrate tap
The SL and SLB gate contacts under the stacks were 0.225 um from the substrate tap strip, and licon.9 with psdm.5a counts a P tap as P diffusion. Both tap strips are now 0.27 um high, which still encloses their contacts by 0.05 um across and 0.12 um along the strip.

## Tap implants at the cell sides
Each cell's taps stop 0.2 um inside its sides so that a lone cell's well encloses them, and the first implants followed the tap with 0.125 um around it. Abutted in the row, the implants of two neighbours were 0.15 um apart, under the 0.38 um of nsdm.1 and psdm.1, though each cell passed alone. The tap implants now run to the cell sides and merge in the row.

## Word-line and match-line load of the drawn cells
Extracted with capacitance only, the precharge and 16 cells put 17.9 fF of wiring on WL and 14.2 fF on ML (signoff run on the row's configuration, pex of row_cells). The row's schematic estimates 10 fF on WL and 11 fF on ML, the latter including the 10 um to the sense amplifiers. The WL rail runs 0.29 um wide between the ML rail and the bit-line pads, and the largest parts are its coupling to VSS (5.4 fF) and to ML (3.7 fF). The drawn cell also has 0.21 um2 of ML diffusion against the 0.35 um2 of its schematic, which gives back part of the ML load.

On the ml_load bench of the row's configuration (matching word, ML settled at VREF through 1 kOhm and stepped 20 mV lower), the extracted cell part holds 46.3 fF at tt, 44.6 fF at ss, 45.7 fF at ff, 43.9 fF at nslow_pfast_cold and 44.9 fF at nfast_pslow_hot near VREF. Its schematic without wire estimates gives 36.4, 35.4, 35.1, 34.9 and 34.0 fF (`signoff sim ... ml_load --schematic`). The drawing thus adds 9 to 11 fF, nearly all of the 11 fF that the row's estimate meant to cover the wire to the amplifiers as well. The reference line must copy ML with this wiring and with the wire and amplifier gates still to come at the right end.

## Mirrored rows
Three rows stacked with the middle one mirrored, as the array stacks them, failed DRC where two cells met at their supply edges, though every row passed alone. At the VSS edge the substrate-tap contacts of the two rows were 0.10 um apart (licon.2, mcon.2), and at the VDD edge the well-tap implants were 0.13 um apart (nsdm.1). Both tap strips and their rails are now centred on the cell's bottom and top edges, so mirrored neighbours draw the same shapes on top of each other. That also set the row pitch to 4.825 um. The stack is now a cell of the row's configuration (row_stack), with its own reference netlist.

## Dummies of the sense-amplifier input pair
The input pair is drawn as four fingers per device in the order A A B B B B A A, with a dummy finger at each end whose source and drain both sit on the tail. With the dummies' gates on VSS, netgen kept them as a fourth device class on the tail and LVS failed against the pair's schematic, which has no dummies. signoff drops a dummy only when all its terminals are on one net, so the dummies' gates now go to the tail region beside them. They stay off (zero gate-source voltage) and add only their overlap capacitance to the tail.

## Coupling between ML and RL over the amplifiers
ML and RL run side by side through both amplifiers on met1, 0.57 um apart. With the amplifiers placed after the cells (row_amps), the extraction gave 2.1 fF from ML to RL, against some 55 fF on each line, so RL would follow a falling ML by about 4% of its drop, some 35 mV when a mismatching ML has fallen by 0.9 V. A VSS track between the two lines in the latch and set-reset parts of each amplifier cut it to 0.83 fF. The rest is in the input pairs, where the tail track lies between the lines and the IN gates reach ML on met2 drops that pass over RL (0.40 fF in each pair).

## Match-line capacitance read too early at the slow-NMOS corner
The first ml_load bench stepped ML by 20 mV 4 ns after bringing it down to VREF and read 21.9 fF at nslow_pfast_cold against 42 to 46 fF elsewhere. The inner nodes of the on data devices start near VDD - Vth and follow ML only through a channel near threshold at that corner (0.77 V of gate drive at -40 C), so 4 ns after the ramp they were still 30 mV above ML and gave charge back during the step. The bench now holds ML at VREF for 40 ns, steps it down as a mismatching line moves, and subtracts the leakage charge of an equal window before the step. The same lag means that a matching line's inner nodes take several nanoseconds to follow a fast disturbance of ML at that corner.

## ML and RL wiring differ in the drawn row
The row's schematic gives ML and RL the same 11 fF wire estimate, on the idea that RL runs beside ML over the same length. Drawn, ML crosses the 16 cells before it reaches the amplifiers and RL does not. The extraction of row_amps puts 25.6 fF of wiring on ML and 11.1 fF on RL, and the reference line's own drawing adds about 2.3 fF to RL, so RL has some 12 fF less wiring than ML. The reference line's load devices have to make up that difference, and the amplifiers' gates and kick are the same on both lines.


## Second circuit: reference line, tail and strobe chain
In the first circuit each amplifier compared its match line with VREF itself. Its input pair pulled the floating ML down by 100 to 320 mV while VREF, on 4 pF, hardly moved, and the tail reset to VDD delayed the pair's start, so a decision near the crossing was a race that the previous answer sometimes won. In the second circuit every row has a reference line RL, charged to VREF through a transmission gate while PREB is low and floating in evaluate. RL is built from the devices that load ML (lumped copies of the on data devices over off search devices, the off data devices, the two amplifiers' REF gates and the same wire), so the amplifiers' kick lands on both inputs alike and VREF only recharges the lines between searches. The amplifier has no tail reset and has two equal MIM capacitors from its strobe to its inputs (see below). The strobe chain was written again by hand around one stage subcircuit.

The strobe bench holds the strobe chain, the clock buffer, two rows, fourteen row stand-ins with their own reference lines and amplifiers, so that VREF, PREB and the strobes carry sixteen rows, and a probe row. Row A is nominal, and row B has both devices of its column-0 stack 150 mV slow. The bench runs a miss at tT after latches that hold a match, then a hit at tN and tL, so each amplifier decides against its previous answer both ways. The sampling instant at tT is found by sliding row B's crossing (its stack shift) in four short reruns of the first search until its STN amplifier flips, and tT is given over the nominal crossing at that instant. The probe row gives the kick left in ML - RL (both lines floating from VREF - 30 mV and VREF when STN fires) and C_RL over C_ML (both lines take the same 1 fC near VREF).

The steps below were run on this bench at ss and nslow_pfast_cold, on the schematic. Steps 1 to 3 ran in scratch copies of the previous revision, with the bench reading VREF in place of RL where there was none. Step 4 is the committed circuit.

| Step | Corner | Kick left at the decision, mV | VREF from idle at a strobe, mV | Miss at tT: decision, ps (pulse) | tT over crossing at sampling | Row at +150 mV at tT |
|---|---|---|---|---|---|---|
| 1. First circuit | ss | no probe decision | 19.9 | 540 (492), after the pulse | 1.108 | match (flagged) |
| 1. First circuit | nslow_pfast_cold | void: row A kept its previous answer | | | | |
| 2. Tail reset removed | ss | -42 (ML against VREF) | 20.6 | 525 (493), after the pulse | 1.095 | match (flagged) |
| 2. Tail reset removed | nslow_pfast_cold | void: row A's late amplifier kept its previous answer, the normal one flipped 517 ps after STN, after its pulse | | | | |
| 3. RL and kick compensation, first chain | ss | void: tT at 0.82 ns, before the nominal crossing | | | | |
| 3. RL and kick compensation, first chain | nslow_pfast_cold | void: the nominal row read match at tT | | | | |
| 4. Second chain | ss | -0.6 | 3.0 | 301 (466) | 1.110 | match (flagged) |
| 4. Second chain | nslow_pfast_cold | 2.2 | 2.7 | 274 (430) | 1.049 | match (flagged) |

In steps 1 and 2 the VREF figure is the largest deviation of the run, since the amplifiers then kicked VREF directly. In step 3 the kick compensation adds about 10 fF to ML, and the first chain, tuned for the lighter line, fired before the crossing.

The committed circuit gives these figures on the strobe bench (schematic, runs build/f5_CORNER of the worktree):

| Figure | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot |
|---|---|---|---|---|---|
| late_ratio (tL over tN) | 1.690 | 1.604 | 1.765 | 1.649 | 1.689 |
| tT over crossing at sampling | 1.080 | 1.110 | 1.051 | 1.049 | 1.049 |
| Row at +150 mV, margin at tT, mV | 85 | 114 | 110 | 197 | 104 |
| Kick left in ML - RL, mV | 0.8 | -0.6 | 0.2 | 2.2 | 0.3 |
| VREF from idle, STN to end of STL, mV | 3.7 | 3.0 | 2.9 | 2.7 | 3.4 |
| RL - VREF after the gate opens, mV | 0.3 | 2.9 | 0.5 | 4.1 | 0.3 |
| C_RL over C_ML near VREF | 1.052 | 0.947 | 1.052 | 1.008 | 1.044 |
| Slowest decision, ps (its pulse) | 175 (321) | 333 (458) | 131 (263) | 292 (418) | 137 (289) |
| CPU, s (ngspice) | 68 | 80 | 69 | 102 | 38 |

The margin is the distance in ML - RL between the sampling instant and the +150 mV row's crossing, over that row's slope. Three design offset sigmas are 24 mV. The 16 lines move VREF's idle level by 8 uV at ff. Outside the strobes VREF moves by up to 10.9 mV at ff, at the start of precharge, when the sixteen gates reconnect their lines, and it is back within 3 mV by the next strobe.

## Amplifiers did not decide once RL floated
With the tail reset removed and REF moved to a floating RL, no answer of row A changed in any search of the strobe bench at ss or at nslow_pfast_cold (build/s2_ss, build/s2_nslow_pfast_cold). When the strobe rises, the tail falls from about VDD - Vth and pulls both gates down through the pair. At ss RL went from 0.784 to 0.726 V, the REF device was left near threshold, and its drain fell only to 0.59 V in a 497 ps pulse with ML at 0.2 V. On VREF's 4 pF the first circuit never saw this. Each amplifier now has two equal 1.6x1.6 um MIM capacitors from its strobe to IN and REF, which give both lines a like positive charge as the strobe rises and take it back as it falls. On a single amplifier with ML at 0.1 V, the decision at ss went from 490 ps to 250 to 280 ps with capacitors of 2 and 1.4 um. In the strobe bench a miss at tT now decides in 301 ps at ss and 274 ps at nslow_pfast_cold, inside pulses of 466 and 430 ps. The capacitors add about 10 fF to each line and lift both lines by up to 98 mV while the amplifier decides (kick_ml_mv), which is common to ML and RL.

## Comparator against VDD/2 too slow at ss
The first stage written by hand detected its node with a copy of the 8/0.15 input pair against an internal VDD/2 from two diode PMOS in their own wells, so that its trip followed neither the N to P ratio nor the supply. At 1.60 V, -40 C the pair sits near threshold at 0.8 V: the comparator took 260 ps and its buffers another 300 ps (190 ps in all at tt). tT over the nominal crossing at the sampling instant came to 1.40 at ss and 1.26 at tt (build/s3_ss, build/signoff/dabtag.sim.strobe at tt). Without a tail, as a pseudo-differential pair, it took 410 ps at ss. The stages went back to the ratioed detector, and stage N now starts from CKS beside stage T, so that the guard band tN - tT is a fraction of the crossing.

## tT followed the N to P ratio
With the ratioed detector (2/0.15 NMOS against a 1/0.15 PMOS load), tT over the nominal crossing at the sampling instant was 1.016 at nslow_pfast_cold and 1.115 at nfast_pslow_hot, a spread of 10% against a window of 8% (build/f2_nslow_pfast_cold, build/f2_nfast_pslow_hot). Three fixes were tried. An NMOS in series with the PMOS load kept the output below VDD - Vth, and at ss the detector never tripped. A weak PMOS fighting the stack moved the skew corners the wrong way, by 0.5 to 0.8%. A 2/0.15 NMOS pull-up beside the PMOS load, gated by the stage's start, carries most of the load current near the trip, so the trip follows the NMOS. tT over the crossing now lies between 1.049 and 1.110 at the five corners.

## RL off VREF after the transmission gate opened
With a 1/0.15 transmission gate and no dummy, RL was 4.2 mV below VREF 100 ps after the evaluate phase started from a settled precharge, and 11.2 mV below after a search, at ss (build/s3_ss). The NMOS turns off after the PMOS, so its channel and overlap charge stays on RL, and near threshold at 0.8 V and -40 C the gate did not restore RL within the 5 ns precharge. The gate is now 2/0.15 for each device, with a shorted NMOS dummy on RL switched the other way. A dummy of half the NMOS width left RL 4 to 7 mV high once it had turned on, at ss and tt (build/s6_ss, build/s6_tt), probably because the slowly turning-off NMOS returns part of its charge to VREF. With 0.5 um, RL is 2.9 mV from VREF at ss and 4.1 mV at nslow_pfast_cold, read 300 ps after PHI rises in the hit search that follows a miss. In a miss search the fall of ML couples into RL through the two amplifiers' floating tails, and RL is up to 6.7 mV lower there (rl_miss_mv, at nfast_pslow_hot). The sliding measurement of the sampling instant includes this.

## C_RL drifted from C_ML with temperature
The first reference line (16 cell copies, 2.4 um of off data devices, 1 um gate) had 0.90 of C_ML at ss (build/s3_ss). With the off data devices at their full 4.8 um, the 2 um gate and the dummy it was 1.00 at ss but 1.13 at tt and ff. The cause was not isolated. With 14 cell copies C_RL over C_ML lies between 0.947 (ss) and 1.052 (tt, ff).

## Capacitance probe in AC gave the wrong cell state
The first strobe bench took C_ML and C_RL from an AC analysis of a probe row biased through 10 kOhm. Two runs at tt, one with the lines biased through resistors and one through switches, gave 59 and 44 fF for ML. The AC operating point does not apply the initial conditions that hold the cells, so their state in it was not under control. The probe now takes 1 fC on each line in a transient whose operating point starts from those conditions.

## Strobe bench too slow
The first version of the present strobe bench took 4.4 CPU-minutes at tt. Its 20 ps output step held the time step below 20 ps for 40 ns, and two AC operating points and six reruns found the sampling instant. The bench now runs a miss at tT and a hit at tN and tL (12.9 ns), with a 200 ps step limit outside the edges, four short reruns of the first search to 0.1 ns after the STN pulse, one search-line driver for the fifteen hitting columns, and stand-ins for fourteen of the rows. It takes 38 to 102 CPU-seconds a corner (ngspice's own count of analysis time in each run.log).

## VREF sampled at the strobe edge
The strobe bench first read VREF at the 50% point of each strobe and found 2.9 mV for the first circuit at ss, where the whole run showed a dip of 19.9 mV. The dip builds while the amplifiers decide, after the edge. VREF is now taken as its largest deviation from idle between STN and the end of STL.

## Offset bench with both inputs floating
sa_offset drove IN through 1 kOhm against REF on VREF, so the kick recovered on one input and not on the other, and the trip point read +29 to +87 mV above VREF. The bench now puts each input on a line of the reference line's build, charged between strobes through its own transmission gate, so both inputs float with equal kicks as ML and RL do in the row. Over 40 samples at tt the mean trip point is +4.6 mV and the sigma 11.7 mV (build/sa_tt), within the 20 mV limit but above the 8 mV design target. The two lines' transmission gates and the amplifier's compensation capacitors now add their own mismatch to the input pair's; which of them dominates has not been separated.

## Sign-off run time
The first circuit's sign-off took about 550 CPU-minutes and 110 minutes of CI. The largest cut is that the trim benches run in two passes: the controller's RTL launches the stimulus in Icarus with MN and MT low (build/stimulus), the transistors run behind the same kit buffers with no XSPICE device, and the same RTL then takes MN and MT as sampled at each falling edge of CLK (benches/replay.py). That is exact only because the controller's outputs toward the macro never depend on MN or MT, which ctrl_bench checks every cycle against a second controller fed random MN and MT, and the replay fails on any difference from the stimulus and on an MN or MT between 0.2 and 0.8 of the supply at a sampling edge. Without XSPICE, ngspice keeps trtol at 7: a whole-array cycle takes about 240 time points in place of about 560. The array keeps its co-simulated controller, so there the whole circuit with its logic runs in one ngspice run. Each lever below was measured on the schematic before it was taken. Slice figures are from scratch copies of the trim_nominal run folder at tt cut to 100 ns (2250 time points), array figures from copies of the array run folder at tt cut to 97 ns with a program of two writes and five searches. These scratch runs are not kept.

| Lever | Measured | Taken |
|---|---|---|
| Device bypass (`bypass=1`) | slice 108.6 s to 88.6 s, STN within 2.3 ps and ML within 4.1 mV of the run without it; but the strobe bench at nslow_pfast_cold then settled VREF at 0.65 V in place of 0.80 V and lost its measures, and at the cold crossings (crossings/crossings.toml) VREF sat 0.17 V from its level | no |
| Largest step 0.5 ns in place of 0.1 ns | slice 2668 to 2250 time points, 152.6 s to 106.7 s; STN within 0.9 ps, ML within 2.7 mV. In the co-simulated array at ss it left one time reversal at the second falling edge of CLK (25.2 ns), which voided that run of the CI run on revision b827d0f; at 0.1 and 0.2 ns the same deck cut to 47 ns has none, and the analysis time hardly moves (149 s at 0.5 ns, 153 to 155 s at 0.2 and 0.1 ns) | in the replayed benches only |
| xtrtol 2 in the co-simulated array | array 5143 to 3912 time points, 421.5 s to 359.6 s, STN within 3.4 ps and ML within 6.2 mV, with no time reversal in that short run; but the whole array bench then reversed at every falling edge of CLK at tt and ss (not at ff), which voids those runs | no |
| xtrtol 3 or 4 | the Icarus shim reports a time reversal at the first falling edge of CLK in the short run too | no |
| reltol 2e-3 | slice 25% shorter, but STN moves by up to 22 ps and ML by up to 35 mV against a tight run | no |
| Trapezoidal integration | slice 42% shorter, but STN moves by up to 74 ps against a tight run | no |
| itl4 40 | no change: the rejected time points (26%) are rejected for truncation error, not for convergence | no |
| Strobes gated off in write cycles | not measured. A write cycle of the array takes as many time points as a search (about 410), but the evaluate phase of a write ends from STL (design-review R6), so gating the strobes needs another end of phase in writes and a change of strobe_gen's ports | no |

The tight run for the tolerances was the whole trim_nominal deck at tt at reltol 1e-4 (25434 time points against 9773). Against it the sign-off's reltol 1e-3 places STN within 13 ps (median 8 ps) and ML, at the same instant, within 18 mV. The error is systematic, the same in every cycle, and appears in the strobe chain's copy of the match line as in the line itself, so reltol stays at 1e-3 and the figures are read with it in mind.

Memory decides how many runs share the machine. A whole-array run peaks at 3.66 to 3.75 GB (ngspice's own count in each run.log), almost all of it the kit's model cards, which ngspice copies into every device instance; a slice takes 2.0 GB and the strobe bench 1.5 GB. The Makefile runs as many simulations at once as there are cores, but no more whole-array runs than the free memory holds (RUN_MB). Runs that were started by hand outside signoff, without its ngspice settings (ngbehavior hsa), grew to 4.8 GB and spent minutes setting up the same netlist, so every figure here comes from decks that carry those settings. signoff starts the runs in the order of the specification's rows, so the five array runs go first and the six trim_mc samples next; with five runs at a time the sixth sample runs alone while the short benches finish.

## Pre contact of the reference line next to the substrate tap
The first drawing of the final reference line stretched the li1 of the pre bar's contact along y, which left it 0.155 um from the li1 of the substrate tap strip (li.3 wants 0.17 um). Magic and KLayout both found it. The li1 now stretches along x.

## IN and REF coupled through the kick-capacitor risers
Unrelated met3 must keep 1.34 um from a MIM (capm.11 in Magic's rules, capm.2b in KLayout's), so IN and REF can't come up to the top plates beside the capacitors. The first drawing brought both up at the pair's outer edge, one above the other on the ML and RL rails, with their met4 straps side by side. The extraction of sense_amp then gave 0.92 fF from IN to REF, of which 0.40 fF is in the input pair alone (`signoff extract` of sense_amp and sense_amp_pair). REF now comes up over the latch and each strap reaches its capacitor from its own side, which gives 0.54 fF, and 1.10 fF between ML and RL over the whole row. A gap of 1.6 um between the capacitors and straps routed away from the other rail each took off less than 0.03 fF and were not kept. Most of what is left is in the input pair, where the A and B fingers run under both rails.

## Late amplifier kept a match on the extracted row
On row_search the whole extracted row gives one wrong answer at ss and one at nslow_pfast_cold. In the mismatching search the STL amplifier keeps the match answer of the first search, although RL is 656 and 670 mV above ML at its strobe. The same deck on the row's reference netlist (schematic, no wire estimates, `signoff sim signoff/dabtag_row.toml row_search --schematic`) gives no wrong answer at any corner.

| Figure, extracted / schematic | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot |
|---|---|---|---|---|---|
| RL - ML at STN, one bit mismatching, mV | 541 / 788 | 300 / 607 | 667 / 881 | 310 / 616 | 626 / 863 |
| RL below VREF between the strobes, mV | 132.9 / 103.7 | 138.8 / 105.6 | 153.6 / 116.2 | 133.9 / 103.4 | 170.2 / 134.6 |
| wrong answers | 0 / 0 | 1 / 0 | 0 / 0 | 1 / 0 | 0 / 0 |

Once the STN amplifier has decided a miss, RL stays well below VREF until the next precharge, about 105 mV in the schematic. The late amplifier's REF input, lifted again by its own kick capacitor, is then near 0.84 V at ss, and in its 0.45 ns pulse ref_out falls only to 0.46 V before the reset (a probed copy of the ss run). The extracted row adds the 1.10 fF from ML to RL, which carries part of ML's fall onto RL. In copies of the ss run with that coupling scaled by 0.75, 0.62, 0.5 and 0.25, RL sat 137.1, 135.5, 133.9 and 130.5 mV below VREF and the late amplifier flipped every time, so at ss the decision is within a few millivolts of failing. These copies are not kept. The layout can take off only the coupling, so the margin has to come from the circuit, through RL between the strobes, the late amplifier's overdrive at 1.60 V and -40 C, or its pulse. The array benches, which still simulate the schematic row, don't show it.

The extraction also puts 27.8 fF of wiring on ML and 16.8 fF on RL over the whole row, against the 11 fF that the row's schematic estimates on each. The lines still match near VREF. In a scratch copy of the row_search runs with RL brought out as a port, each line was held at VREF through 1 kOhm for 40 ns with the matching word and the transmission gate off, and stepped 20 mV lower as ml_load does (not kept):

| Extracted whole row | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot |
|---|---|---|---|---|---|
| C_ML near VREF, fF | 81.8 | 83.2 | 78.5 | 82.8 | 77.4 |
| C_RL near VREF, fF | 82.5 | 84.7 | 77.5 | 84.8 | 75.8 |
| C_RL over C_ML | 1.008 | 1.018 | 0.987 | 1.024 | 0.980 |

## Wrong-answer count printed nothing
ngspice's control language takes `<` and `>` in a `let` line as redirection, so `let wrong = (mn_match < half) + ...` wrote a file named `half)` and left the vector undefined. The deck now uses `lt` and `gt`.

## Array bench measured no search delay
The first array run with the chained tags (tt, schematic) gave errors = 0 but no delay_ns. The figure was taken in the first search with one hit, the search of row 0's tag right after the writes, and MN0 already held the match that every row reads in a write cycle, so it had no edge to time. The bench now takes delay, droop and energy in the first search with one hit whose row missed the search before (row 1's tag), where MN rises: 0.815 ns, 38.9 mV and 12.7 pJ at tt on the circuit of that run.

## Trim decks ran past their last sample
The two-pass decks first stopped at the co-simulated decks' time, two to three cycles after the controller's last sample, and the host's `fuse` took an edge that the cycle count left out, so the stop time and the replay disagreed by a cycle for trim_nominal. The decks now count the falling edges that the host takes (benches/decks.py, edges) and stop 0.5 ns after the last one, and a test compares that count with the replay of every program.

## Droop read on the late strobe's edge
With the compensating capacitors in the amplifier, the rising edge of STL lifts ML and RL alike, so at the 50% point of STL a matching line at ff read 38 mV above its precharged level (droop_mv = -37.8, array at ff, schematic), a figure that says nothing of the line's own droop and that signoff rightly refuses for a lone maximum. The array bench now reads the droop where STL leaves 10% of the supply, before its edge moves the line. That takes in what the droop budget counts (leakage, the kick left by the STN pulse, PREB release and search-line coupling) and leaves out the common lift of both inputs. The same run then reads 45.0 mV against the limit of 60 mV.

## Compensating capacitors move a matching line
In the array bench at tt (CI run on revision b827d0f, schematic), the falling edge of the STN pulse pulls the matching row's ML from 1.78 V to 1.62 V and its RL from 0.94 V to 0.83 V through the two capacitors from STB to IN and REF, and the rising edge of STL lifts both again. The lines see the same charge but not the same capacitance: a matching ML near VDD has its data devices off, so it moves further than RL near VREF (159 mV against 108 mV at the STN edge). The droop read where STL leaves 10% of the supply is therefore 126 mV at tt and 148 mV at nfast_pslow_hot, though only 43 mV at ff, where the specification takes it. A matching line still sits some 0.79 V above RL when the late amplifier decides, so no answer is wrong, but the figure at tt is far from the droop budget's idea of a quiet line. It is not fixed yet: a compensating capacitor that follows the line's capacitance (a MOS capacitor in place of the MIM), or a smaller one with the tail sized to need less, are the candidates.

With stage N and stage L of the strobe chain later (CI run on revision ba3efb6), the read at ff comes some 0.25 ns after STN's falling edge, when the matching line has come back up from the dip of that edge, and gives 8.8 mV against 43.7 mV before. At tt, ss and the skew corners it still reads 76 to 133 mV. The figure follows the gap between the pulses more than the line's own droop, so it is not a sign that the droop was mended.

## Strobe bench at slow NMOS, 1.60 V, 105 C
The crossings run (recorded in "Crossings") voided the strobe bench at ss and at the fs card, both at 1.60 V and 105 C: row A's amplifiers did not change their answer at tT in the first search, and at ss the slide of row B's crossing found no flip. The same corners at -40 C pass. Hot and slow at the low supply leaves the input pair least current at 0.5 x VDD while leakage lowers a matching line, and it is the one crossing that the five sign-off corners do not bound. It is listed as open and not yet mended.

Rerun on revision dd2774c, with stage N at 48 copies, stage L at 74 and the longer STL pulse (recorded in "Crossings"): ss at 1.60 V and 105 C now passes (late_ratio 1.680, tT 1.018 times the crossing, the +150 mV row 185 mV short of its crossing at tT), and the fs card at 1.60 V and 105 C still voids the same way, with row A's amplifiers keeping their answer at tT and the slide of row B not bracketing its amplifier's flip. late_ratio lies between 1.606 and 1.730 at the other eight crossings and write_margin at least 489 mV at all nine. Two crossings put tT later than the window that the plan sets at the sign-off corners: 1.135 times the crossing at the fast NMOS card at 1.95 V and -40 C, where the +150 mV row has also crossed by tT (37 mV past it), and 1.146 at ss with low resistance and capacitance. At neither is a row misread at tN in the bench; the tester sets the speed word at 1.60 V.

## Time reversal of the co-simulated array at ss
In the CI run on revision acaede6 the array bench at ss reported eight time reversals in the Icarus shim, each just after a falling clock edge (65.19, 115.19, 125.19 and 355.20 ns, two a time), and signoff voids a run with any ngspice error. Its waveforms read 0 wrong match bits. The controller's clock bridge sat behind the receiver buffer, so the clock event fell some 0.17 ns after the source's breakpoints, inside a time step that ngspice could still reject after the shim had advanced. The bridge now reads CLK itself, where the source's own breakpoints keep the steps short, and the receiver stays on CLK as its load.

The first whole run at ss after the change (scratch run of the array bench, schematic) had no reversal and 17 right answers, but the eighteenth search was missing: the controller now ran one cycle later than before. The kit buffer on CLK starts from zero under uic, its output rises to 0.99 V in the first 0.2 ps and falls through half the supply at 17 ps (a short deck of the buffer alone at ss), and the bridge behind it took that as a falling edge of CLK. Every co-simulated run before had started its program on that false edge. The deck's stop time was counted from the same edges and now runs one cycle longer, to 2 ns after the rising edge that follows the last falling edge (382 ns).

## Differential after trim
In the CI run on revision acaede6, trim_mc at ss gave no wrong match bit, no FAIL_WORD bit and no row flagged in any of its six samples, but the worst ML - RL at the strobe in use was 70.6, 101.4, 64.7, -4.8, 51.3 and 63.0 mV against the limit of 90 mV. In the sample at -4.8 mV, row 9 missed by one bit in a search at 430 ns. Its ML fell at 1.7 V/ns and would have crossed RL about 1.016 ns after CLK, while STN's 50% point came at 1.002 ns and the test strobe at 0.926 ns. That row passed the test because the amplifier samples well after the STN edge (the lag of design-review R22), and the guard band tN - tT of 76 ps gave it only some 125 mV of further fall, less than the budget's 90 mV plus 2.5 offset sigmas over the slowest passing row's slope plus that lag. The STN edge also lifts ML about 18 mV more than RL through the compensating capacitors while ML is falling.

Stage N of strobe_gen had 28 matching-cell copies, which put tN some 8% after tT. The strobe bench at ss (schematic) gave, for stage N's copies:

| Stage N copies, stage L copies | tN - tT at ss, ps | late_ratio at ss |
|---|---|---|
| 28, 64 (as in the CI run) | 88 | 1.604 |
| 36, 64 | 138 | 1.578 |
| 42, 64 | 163 | 1.568 |
| 48, 64 | 195 | 1.553 |
| 48, 70 | 195 | 1.578 |
| 48, 74 | 195 | 1.598 |

Stage N now has 48 copies and stage L, which starts from tN, 74, so that tL stays near 1.6 times tN at ss. tT does not move, since stage T starts from CKS on its own node. With 48 copies on stage N, and stage L still at 64 with its shorter pulse, trim_mc at ss in a scratch run on the schematic gave 208.6, 224.1, 215.4, 158.8, 203.1 and 203.5 mV, with no wrong match bit, no FAIL_WORD bit and no row flagged, and ML - VREF between 51.1 and 114.4 mV. The normal strobe now comes 1.12 to 1.18 ns after CLK at ss in use, against 0.91 to 0.95 ns in test. No row was flagged, so stage L's later start and longer pulse, which move only STL, leave these figures as they are; CI's run gives them for the committed circuit.

## Planted strobe-chain fault
The planted circuit fault is aimed at the strobe bench, the shortest bench with a row at every corner (about 8 CPU-minutes for the five). Two slips in the sense amplifier's input pair on the offset bench were tried first, in scratch copies at tt with its 40 samples. With the pair at 1.5/0.15 the offset sigma was 19.76 mV, under its limit of 20 mV, because the latch and the reference lines carry most of the 11.7 mV. With the pair at 1/0.15 it was 23.8 mV over 39 samples, but one sample fell outside the bench's ramp and failed, which is a crash and no catch. The fault taken swaps the digits of stage L's copies (47 in place of 74): the strobe bench then gives a late_ratio of 1.465 at ss and 1.497 at tt, under the limit of 1.5, and completes at both.

## Late strobe lengthened
The sag of RL after a miss comes from the STN amplifier's own REF device. Its tail has no reset, and the falling strobe pulls it to about -0.1 V through the tail device's overlap, so the REF device stays in inversion after the decision and holds a channel that it filled from the floating RL. Zero-volt probes on the RL terminals in scratch copies of the row_search runs (not kept) measured it. Over the STN pulse of the one-bit miss (10.95 to 11.55 ns), the STN amplifier's REF gate took 4.0 fC from RL at ss on the schematic and 4.2 fC on the extracted row, and the extracted ML-RL coupling took another 1.5 fC while ML fell. That charge on about 80 fF is the 105 and 135 mV. In a match ML stays high, so the IN device fills its channel from ML and RL does not sag.

The candidates were tried on scratch copies of the extracted runs at ss and nslow_pfast_cold (run folders /tmp/late_base_ss and /tmp/late_base_nspc, copies not kept). The ref_out figures are those of the late amplifier in the miss search, at the 50% point of the falling STL and at its lowest, in volts.

| Candidate | ss: wrong, ref_out at fall / lowest | nslow_pfast_cold: wrong, ref_out at fall / lowest |
|---|---|---|
| STL pulse 0.45 ns (bench as it was) | 1, 0.31 / 0.26 | 1, 0.39 / 0.36 |
| STL pulse 0.50 ns | 0, 0.20 / 0.16 | 0, 0.27 / 0.25 |
| STL pulse 0.55 ns | 0, 0.12 / 0.09 | 0, 0.18 / 0.17 |
| STL pulse 0.60 ns | 0, 0.05 / 0.02 | 0, 0.11 / 0.10 |
| STL pulse 0.65 ns | 0, 0.00 / -0.03 | 0, 0.05 / 0.04 |
| STL pulse 0.70 ns | 0, -0.03 / -0.06 | 0, 0.01 / -0.01 |
| STL pulse 0.80 ns | 0, -0.05 / -0.07 | 0, -0.04 / -0.05 |
| STL pulse as the chain gave it, 458 / 418 ps | 1, 0.29 / 0.24 | 1, 0.49 / 0.46 |
| 0.45 ns, 2.5 fC put back on RL after STN (30 mV) | 0, 0.02 / -0.02 | 0, 0.05 / 0.03 |
| 0.45 ns, 5.0 fC put back (60 mV) | 0, -0.05 / -0.07 | 0, -0.05 / -0.06 |
| 0.45 ns, late amplifier's MIM capacitors 1.8 um | 0, -0.01 / -0.04 | 0, 0.01 / 0.00 |
| 0.45 ns, late amplifier's MIM capacitors 2.0 um | 0, -0.06 / -0.09 | 0, -0.06 / -0.07 |

The answer stays wrong while ref_out is above about 0.28 V at the falling edge, so the late amplifier misses by less than 50 ps of pulse or 30 mV of RL. Larger kick capacitors on the late amplifier alone would also do, but they change the drawn amplifier and lift a matching ML further (droop_mv 29.5 to 7.3 mV at ss with 1.8 um). Taking the sag away means a tail reset, which the first circuit had and lost for its delay. The pulse was lengthened instead. The gate capacitor XWLC of STL's width generator in strobe_gen is now 2.0/2.0 in place of 1.0/2.0, and STN's generator is unchanged. The strobe bench gives (schematic, run folders /tmp/late_strobe_CORNER):

| Figure | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot |
|---|---|---|---|---|---|
| STL pulse, ps | 442 | 629 | 363 | 568 | 405 |
| late_ratio | 1.689 | 1.604 | 1.765 | 1.649 | 1.689 |
| Late amplifier's miss decision, ps | 178 | 331 | 131 | 302 | 137 |

Before the change the pulse was 458 ps at ss and 418 ps at nslow_pfast_cold (/tmp/late_strobe_base_ss, /tmp/late_strobe_base_nspc), and late_ratio moved by less than 0.001 at both. row_search now drives STL for 0.62 ns, the width at ss rounded down, and the extracted row gives (run folders /tmp/late_row_CORNER):

| Extracted whole row | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot |
|---|---|---|---|---|---|
| wrong answers | 0 | 0 | 0 | 0 | 0 |
| ref_out at the falling STL, V | -0.05 | 0.03 | -0.03 | 0.08 | -0.05 |
| ref_out lowest, V | -0.05 | 0.00 | -0.04 | 0.07 | -0.05 |
| RL below VREF between the strobes, mV | 132.9 | 138.8 | 153.6 | 134.0 | 170.2 |

The bench takes the ss width at every corner. At nslow_pfast_cold the chain gives 568 ps, and a scratch copy of that corner's run with STL at 568 ps gave no wrong answer, with ref_out at 0.15 V at the falling edge. The late_ratio figures in the table are those of stage N at 28 copies and stage L at 64, before the change described in "Differential after trim". The sag itself is unchanged.

## Sign-off time after the strobe change
CI on a clean clone of revision ba3efb6 took 5574 s and 425.8 CPU-minutes, against 3908 s and 299.7 for revision f435e35 with the same benches, corners and samples. The array runs one cycle longer (382 ns in place of 372 ns) and takes 627 time points a cycle in place of 584. The replayed decks have 2 to 4% more time points. Per time point the runs were 12% (array) to 45% (trim_mc) slower. The trim_nominal deck at tt of both revisions then ran at the same time on the otherwise idle machine: 391 s for 8706 time points (f435e35) and 419 s for 8982 (ba3efb6), so the circuit costs some 7% there. The same deck of f435e35 had taken at most 354 s at any corner in its own CI run, and the deck of ba3efb6 took 498 s at tt inside CI, so most of the rest came from the machine on the day and from five runs sharing it. The ledger is missed in this run and listed as open. No lever was taken against it yet.

## Sign-off time: levers on the second circuit
Each lever below was measured on scratch copies of the trim_nominal run folder at tt (schematic) cut to 200 ns, 19 cycles with test mode. The reference is the same deck at reltol 1e-4 and chgtol 1e-15 (24772 time points); at reltol 1e-4 alone it lies within 1.9 ps of that. Each deviation is the largest over the 19 cycles: of STN's and STL's 50% times, and of every ML and RL of the slice at the reference's STN 50% time. Time points and Newton iterations are ngspice's own counts; analysis times are left out, since the runs shared the machine with three to six others and the same deck took 239 to 286 s.

| Lever | Time points | Iterations | Against the reference | Taken |
|---|---|---|---|---|
| Sign-off settings: reltol 1e-3, gear, KLU, largest step 0.5 ns | 4333 | 19749 | STN 13.0 ps (median 3.9), STL 14.3 ps, ML and RL 26.6 mV | |
| abstol 1e-10 | 4347 | 19768 | as the sign-off settings | no: no gain |
| newtrunc | 4333 | 19749 | the same run | no: no change |
| Largest step 1 ns | 4260 | 19254 | STN 13.5 ps, STL 14.6 ps, 27.8 mV | no: 2% fewer iterations |
| trtol 10 | 3678 | 17299 | STN 14.2 ps with a median of 12.2 ps, STL 19.2 ps, 32.7 mV | no: every STN edge moves by about 8 ps |
| chgtol 3e-14 | 2887 | 14173 | STN 17.8 ps, STL 20.3 ps with a median of 16.8 ps, 37.8 mV | no: STL moves by 14 ps against a trim window of 8% of tT |
| chgtol 1e-13 | 1947 | 11583 | STN 72.2 ps, STL 29.2 ps, 161.7 mV | no |
| chgtol 1e-13, trtol 10 | 1697 | 10714 | STN 72.2 ps, 162.4 mV, 12 decisions of MN and MT differ | no |
| chgtol 3e-13 | 1298 | 9445 | STN lost in 17 of 19 cycles, 60 decisions differ | no |
| CLK, MN and MT loaded by 2 fF in place of kit buf_2 receivers | 4397 | 19860 | STN 14.0 ps, STL 14.7 ps, 30.1 mV; against the sign-off run 4.4 ps and 1.9 mV | yes, at the receivers' 1.3 fF |
| Every bench buffer replaced: receivers by 2 fF, drivers by 500 Ohm | 4390 | 19634 | STN 11.2 ps, STL 14.7 ps, 23.5 mV | no: the plan replays the stimulus through the kit buffers that drive the macro in the co-simulation |

The time step follows the circuit, not the tolerances: in the full trim_nominal run at tt an idle cycle (no SE, no WL) took 172 time points, a search 168 and a write 181, 56% of them in the 2.25 ns after the rising edge of CLK and 26% in the 1.25 ns after its fall. So each cycle pays for the clock, the strobe chain and the 32 amplifiers whatever it does.

- **Strobes gated off in write cycles.** A first estimate held every amplifier's strobe input at VSS in the same deck. It took 4971 time points and 42877 iterations, more than the sign-off run. A second, on a copy of the array run at ss cut to 100 ns (a reset cycle and eight writes), fed the amplifiers STN and STL through behavioural sources that pass them only while SE is high. It ran for more than twice the 462 s of the same cut deck ungated before it was stopped. Both estimates took the amplifiers' inputs off the strobe drivers, which then drive only their wire. Much sharper strobe edges are the likely reason for the extra time points, but that was not checked, and neither estimate gives the gain of gating. Nothing was built. In the ungated array run each write cycle takes 444 to 451 accepted time points, as many as a search. A third estimate gated the strobe chain's own output gates with SE in the same cut deck: an NMOS in series with STN's gate and a PMOS across it, and SE on the two inputs of STL's gate that are tied high. STN and STL then stayed low through the eight writes, which took 343 to 352 accepted time points each in place of 444 to 451. The whole cut deck took 4389 time points and 16435 iterations in place of 5825 and 21609, 25% fewer. That estimate also gated the STL that ends PHI, so its writes ended at the fall of CLK rather than at STL, and a design would keep that end from an ungated copy of STL; the real gain is somewhat smaller. The array bench has 17 writes in 37 cycles, so gating would save about a tenth of its time; the trim benches have three writes or fewer. It is not built yet.
- **xtrtol above 1 with the controller's clock from a digital source.** In a scratch copy of the array run at tt the controller took its clock from a d_source with the analog clock's 50% times, so that the clock event is a breakpoint and not a crossing, and xtrtol was 7. The Icarus shim still reported a time reversal at the falling edge at 135.025 ns, back to 135.0221 ns: ngspice rejected the step onto the event's breakpoint after the event had run. The array keeps trtol at 1.
- **The slices' twelve load rows as one.** The rows that a four-row slice leaves out are alike: no mismatch, IN of every amplifier at VSS, the same strobes and PREB. One reference line and two amplifiers with every kit device repeated twelve times by m (cells/levels.py writes ref_line_x12 and sense_amp_x12 from cells/ref_line.sp and cells/sense_amp.sp) carry the same charge and current; on a kit nfet and on the MIM capacitor, m=12 gave 12.000 times the current and the charge of one device. The slice went from 2605 to 2023 transistor instances. The full trim_nominal run at tt then took 9101 time points and 41034 iterations (8982 and 40908 before), STN's 50% time in test was 0.6767 ns (0.6715), SL's 0.2655 ns (0.2661), VREF at the first search 0.892 V (the same), no row flagged, and its peak memory fell from 2.03 to 1.58 GB (ngspice's count). trim_slice at ss flagged the shifted row and no other, with no wrong bit.
- **Receivers as capacitors.** The kit buf_2 that loaded CLK and every MN and MT takes 2.40 fC at its input over a full swing at tt (a short deck of the cell alone), so each is now 1.3 fF, in the co-simulation too, where the bridges read the pins. That is 198 transistors fewer in a whole-array run, whose peak memory fell from 3695 to 3566 MiB (ngspice's own count, 3784 to 3655 MB).
- **Six runs at once.** With a whole-array run at 3566 MiB, the Makefile's RUN_MB is 3700 MiB, so a machine with at least 22.7 GiB free (this one has 23.2 GiB) runs six simulations at once in place of five.

CI on a clean clone of revision a2b783d, with the three levers, took 4594 s and 412.7 CPU-minutes, against 5574 s and 425.8 on revision ba3efb6: still 94 s over the ledger's 75 minutes and 12.7 CPU-minutes over its 400. The slices fell from 87.2 to 72.5 CPU-minutes and trim_mc from 182.3 to 167.6, but the five array runs rose from 142.2 to 156.0 with 4% fewer transistors, since six whole-array runs at once on 8 cores slow each other down. The trim_mc samples are new draws, because the mismatch is drawn in the deck's order and the receivers stood before the macro: their worst differential is 131.7 mV, against 159.3 mV for the earlier draws, within the limit of 90 mV and under the design's 140 mV.

## Extracted row in a slice: first measurement
In a scratch copy of the trim_nominal run at tt (revision dd2774c) the four rows were Magic's extraction of the drawn row (`signoff extract signoff/dabtag_row.toml dabtag_row`, C only) in place of cells/dabtag_row.sp with its wire estimates. The drawn row has 250 transistors against the schematic's 209 (the reference line's lumped devices drawn as fingers, and the dummies of the input pairs) and 996 capacitors. The run took 8866 time points and 40055 iterations (9101 and 41034 on the schematic) and 1.71 GB (1.58), so the extraction costs little time in a slice; in a whole array the 41 extra transistors a row would add some 0.5 GB to each run.

It flagged all four rows. At the 50% time of STN in each test search a one-bit-miss match line stood at 1.16 V, against 0.93 V on the schematic, with RL at 0.96 V in both, so the STN amplifier kept its match and the late one did not. The drawn line discharges about a third more slowly by the normal strobe than the schematic with its 11 fF estimate, and the strobe chain's copies, sized on the schematic, fire too early for it. The array benches keep the schematic row until the chain and the reference line are sized against the extraction; `drawn_row` and `extracted_rows` stay in signoff/pending.

## Strobe chain on the drawn row
The array, slice, strobe and write benches now simulate the drawn row's C-only extraction (`signoff extract signoff/dabtag_row.toml dabtag_row`), and the row's schematic carries the same wire net by net as capacitors (ML 27.8 fF, RL 16.8, WL 17.9, STN and STL 5.7 each; cells/levels.py, held to the extraction by tests/test_levels.py). With the chain as it was (20, 48 and 74 stack copies on stages T, N and L, no wire), the extracted row's nominal line crossed RL 20 to 24% later than the chain expected (0.81 ns after CLK at tt and 1.11 ns at ss in the first strobe runs on the extraction, scratch, not kept), so every row would have been flagged, and the strobe bench voided. Each copy now carries its share of the drawn line's wire, 27.8 fF over 16 cells or 1.74 fF, and the counts were set again on the strobe bench with the extracted rows. Scratch sweeps (not kept, stand-in rows at 62 fF, next sections), tT over the nominal crossing at the amplifier's sampling instant at tt, ss, ff, nslow_pfast_cold and nfast_pslow_hot:

| Stage T | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot |
|---|---|---|---|---|---|
| 17 copies, 1.74 fF each (taken) | 1.119 | 1.109 | 1.091 | 1.079 | 1.087 |
| 16 copies, 2.0 fF each | 1.117 | 1.124 | 1.102 | 1.094 | 1.086 |
| 17 copies, 1.80 fF each | 1.118 | 1.124 | 1.101 | 1.094 | 1.097 |
| 17 copies and 27.8 fF in all | 1.108 | 1.094 | 1.081 | 1.064 | 1.077 |
| 17 copies, 1.74 fF, detector pull-up XDETU 1.5 um | 1.118 | 1.094 | 1.101 | 1.064 | 1.097 |
| 17 copies, 27.8 fF in all, tap buffer's PMOS XB2P 1.5 um | 1.106 | 1.124 | 1.101 | 1.079 | 1.087 |
| 17 copies, 27.8 fF in all, XB2P 0.84 um | 1.137 | void | 1.123 | 1.126 | 1.106 |

Copies upsized on the PMOS side of the STN path, 18 copies at 1.3 fF, a detector PMOS of 0.42 um and a detector pull-up of 3.0 um each widened the spread; only their spread was noted. In the XB2P 0.84 run at ss the later STL ended past the bench's stop time. The spread over the corners stays 4.0 to 4.5%, the width of the plan's window of 1.08 to 1.12, and what is left of it is mostly ss against nslow_pfast_cold, the PMOS skew of the amplifier's sampling lag, which no knob of the chain took apart. The chain keeps 17 copies at 1.74 fF, 31 on stage N and 36 on stage L, and the STN width capacitor XWNC went from 1.0/2.0 to 1.3/2.0 (next section). In the strobe run of this revision, tT comes at 1.079 to 1.119 of the crossing, 0.1% under the window at nslow_pfast_cold and with no margin at tt, and stays listed in signoff/pending.

## Slow decisions on the drawn amplifier at -40 C
With the chain's copies resized, the strobe bench on the extraction at ss gave a near-miss decision of the STN amplifier of 580 to 690 ps, against 369 ps on the schematic with the same wire on ML and RL: the decision outlasted STN's pulse of about 495 ps, and the set-reset latch flipped only at the next reset. The schematic with the extracted wire lumped crossed at the same times, so the difference lies in the drawn amplifier. The extraction couples ML and RL to the amplifier's inner nodes, and in_out to ref_out by 1.5 fF; grounding that last coupling alone in a scratch copy took the decision from 582 to 557 ps. The kick capacitors had been sized on a 60 fF line and the drawn line has some 82 fF near VREF, so both MIMs went from 1.6 x 1.6 to 1.96 x 1.96 um (2.56 to 3.84 um2, about 7.7 fF), drawn in the same place with the plate's tab for STB's via, and STN's pulse was widened to about 530 ps at ss. The row stays DRC-clean and LVS-matched with them. In the strobe run of this revision no decision is late at any corner, and the slowest takes 516 ps at ss inside STN's 529 ps.

## The slide read a slow decision as a match
The strobe bench finds the sampling instant by sliding row B's crossing until its STN amplifier flips, and read MN 0.1 ns after STN's falling edge. With decisions of some 500 ps at ss, a miss still under way there read as a match, and the slide bracketed the wrong crossing. MN is now read 0.4 ns after that edge.

## Stand-in rows
The fourteen stand-ins of the strobe bench carry a match line of one stack and a capacitor for the rest. With 62 fF their first-search crossing came 12% after row A's at ss; with 54 fF 7%; with 44 fF it comes at 1.177 ns against 1.161 ns at ss and at 0.771 against 0.792 ns at nfast_pslow_hot. The bench now prints the stand-in's crossing beside row A's.

## Late strobe's shortest pulse on the drawn row
layout/late_pulse.sp bisects the shortest STL pulse for which the extracted row's late amplifier reads a one-bit miss after STN's miss decision, with 20 ps edges. In `signoff sim signoff/dabtag_row.toml late_pulse` at the five corners it gave 135, 322, 93, 307 and 93 ps at tt, ss, ff, nslow_pfast_cold and nfast_pslow_hot. The chain gives 437, 625, 358, 569 and 402 ps in the strobe run of this revision, so 46% (nslow_pfast_cold) to 77% of the pulse is to spare against the plan's 25%. Its first bracket began at 0.1 ns, which already resolved at ff and nfast_pslow_hot.

## Whole-array runs on the extraction
A whole-array run on the drawn row's extraction holds 4066 MiB resident (ngspice prints 4165 MB; array at tt and trim_mc at the skew corners, scratch runs on the circuits of revision 7c65971), against 3566 MiB on the schematic. The array at tt took 43.7 CPU-minutes beside three other runs, against 32.4 in the schematic's CI run. The Makefile's RUN_MB is now 4200 MiB, which gives five runs at once on this machine in place of six. Revision 7c65971 still had 3700, and a CI run started on it ran six at once; it was stopped before the whole-array runs could exhaust the memory.

## Droop on the drawn row
In CI's run on a clean clone of revision dbcfbe3 the array bench on the extracted row read droop_mv at -1.3 mV at tt, 66.0 at ss, -40.1 at ff, 15.2 at nslow_pfast_cold and 18.1 at nfast_pslow_hot. The specification takes the droop at ff, limit at most 60 mV. At ff the hit row's matching line stands at 1.950 V at the clock edge and rises to 2.007 V within 0.5 ns, before STN rises, as PREB releases the precharge and the search lines rise. The drawn line couples 2.7 fF to the search lines (and 0.07 fF to PREB), which the schematic's wire, lumped to VSS, did not; which of the two edges gives how much of the 57 mV was not separated. STN's pulse then takes it down to 1.80 V and back. Where STL leaves 10% of the supply it stands at 1.990 V, 40 mV above its level at the edge. The figure is real and the line has not fallen, and signoff takes it as met at ff. At tt, where the specification does not judge it, a run of this bench alone at tt was refused for its -1.3 mV, which signoff read as a figure without its unit's prefix. The schematic had read 9.0 mV at ff (CI on revision a2b783d).

## CI over its time on the extracted row
CI on a clean clone of revision dbcfbe3 took 7717 s and 559.1 CPU-minutes, over its 120 minutes. With five runs at once the eleven whole-array runs took three waves: the five array runs (0 to 44 minutes), five trim_mc samples (45 to 88) and the sixth sample alone (87 to 127), while the slices, the strobe bench and the rest ran beside it. Each whole-array run took 40 to 44 minutes. The levers below were measured on scratch copies of that revision's array run at tt cut to 100 ns (a reset cycle and eight writes), at most three runs at once; times are ngspice's analysis time, time points and iterations its own counts.

| Lever | Time points | Iterations | Analysis time, s | Peak, MB (ngspice) | Taken |
|---|---|---|---|---|---|
| Magic's extraction as written (250 transistors a row) | 5746 | 20526 | 550 | 4152 | |
| Parallel fingers merged, m = mult = N (211 instances a row) | 5658 | 20310 | 499 and 500 | 3673 | yes |
| Merged, and the 403 coupling capacitors under 0.05 fF of a row moved to ground on both nets | 5680 | 20368 | 471 | 3672 | no: 6% for a change of the drawn coupling |
| Merged, largest step 0.5 ns in place of ngspice's default 0.1 ns | 5367 | 19641 | 551 | 3672 | no: 3% fewer iterations, no gain in time |
| Merged, MN and MT not bridged to the controller (CLK alone) | 5705 | 20402 | 559 | 3672 | no: the controller's events cost nothing |

The last two ran later on a machine that ran the same merged deck in 551 s (beside the unbridged run), so their times compare with that and not with 499 s. The cut run spends its time points where the circuit moves: per write cycle, some 186 in the 2.5 ns after the rising edge of CLK (strobe chain and amplifiers), 122 in the 2.5 ns after its fall (the write) and about 50 in the 5 ns between.

Merged fingers are the same circuit: each group of fingers shares its model, gate, bulk, width and length and joins the same two nets, and one kit instance with m = N carries N times the current and the charge of one. mult = N makes the kit divide that instance's Vt draw by the square root of N, as for the mean of N independent fingers, so the merged group is the same in distribution but its draws are new: trim_mc's samples are new draws of the same spread. Each merged instance carries the mean junction area and perimeter of its fingers, summed on the side where each lies. layout/merge_fingers.py writes the merged netlist from Magic's (make extracted), and signoff takes it through the drawn row's `extracted` key, which matches it with the row's schematic (netgen: circuits match uniquely) before any bench runs. A whole-array run then holds 3590 MiB resident in place of 4068, so the Makefile's RUN_MB is 3700 MiB and six runs go at once on this machine: the eleven whole-array runs take two waves.

CI on a clean clone of revision 7b6d417, with the merged row and six runs at once, took 5448 s and 497.9 CPU-minutes. The five array runs took 36.5 to 39.3 CPU-minutes each and the six trim_mc samples at most 36.2, against 40.8 to 43.8 and 41.9 on dbcfbe3. Against dbcfbe3 no bench read a wrong bit and no flag count changed; the array's energy, delays and VREF moved by less than 1%, its droop by at most 0.3 mV, and tT over the crossing in the strobe bench by at most 0.011 (ff, 1.082 to 1.093, inside the window). The strobe runs give the same figures as a scratch run of the same revision. The trim_mc samples are new draws (worst differential 131.1 mV). That is within the 100 minutes of design review R27, but not the ledger's 75 minutes and 400 CPU-minutes, which stay listed.

## Strobe bench too short at the slow, hot crossings
The crossings run on the extracted row gave no late_ratio at ss and at the fs card, 1.60 V and 105 C. The second cycle's STL and PHI fell 3.5 to 4 ns after its clock edge there, and the deck stopped at 13.6 ns, 3.1 ns after that edge, so the measures of those falls found nothing. The bench now runs to 15 ns. At the nine crossings late_ratio is then 1.611 to 1.694 (doc/crossings.md).

## A hot test flags every row
At the fs card, 1.60 V and 105 C, tT comes at 1.023 of a nominal row's crossing, against 1.079 to 1.118 at the five sign-off corners. Tested there, the slice flagged all three nominal rows beside the +150 mV row and all four rows of the unshifted slice, with FAIL_WORD clear and no wrong bit in use (crossings run on the extracted row, revision 98f3997). This is design review R26 seen again on the drawn row. It costs speed and not function, since a flagged row is read at tL, where test checked every late answer. It is not mended in the circuit. The datasheet fixes the test temperature at -40 C and says what a hot test does.

## Model's planted slip refused before the model ran
The first planted fault of the model put one search device of cam10t at L = 0.36 in the schematic. signoff compares the drawn row's extraction with its schematic before any bench runs, so it refused the run and the model bench gave no value, and a run that gives no value does not show a figure of the model moving. Every block that the model simulates apart from the row (cam10t, ml_precharge, ref_line, sense_amp) is drawn and compared that way. The fault is now in the strobe chain, which the model and the row both simulate as its schematic: 21 copies in stage N in place of 31 bring tN 160 ps early at tt. The model follows the earlier strobe, and its differential falls from 412.6 to 204.4 mV with the row's 378.5 to 168.2 mV. What the model leaves out (the amplifiers' kick, and ML's fall coupled into RL) is then a larger share of a smaller differential, and its error rises from 9.0 to 21.5%. Note that a model which took in the kick would agree better there and might stop catching this slip.

## Model above the row by 9%
At tt the model's RL - ML of a one-bit miss at STN is 412.6 mV against the row's 378.5 mV. Its line crosses VREF within 10 ps of the row's, so I_stack, I_leak and C_ML agree. The difference is at the strobe itself: by STN's 50% point the row's RL stands 92.6 mV above VREF, kicked by the amplifiers and by ML's fall, while the model holds RL at VREF. The error is 3.4 to 14.1% over the grid of corners and supplies, within the specification's 15% but not the goal of 5%, which stays in `signoff/pending`. The model's offset sigma, 9.1 mV, counts only the thresholds of the input pair and latch, against 14.04 mV in the sa_offset bench.

## Controller reset and timing
rst_n clears every register of the controller asynchronously. The host drives it from the same clock, so the constraints time it as an input launched at the falling edge, with recovery and removal checked, and the flow buffers it for removal. No synchroniser was added, since it would move the controller's first cycle, which the array and trim benches replay. With CORNERS = slow fast (ss_n40C_1v60, ff_n40C_1v95) and a hold margin of 0.1 ns, the routed controller has 0.401 and 0.280 ns of setup and hold slack at the slow corner and 1.457 and 0.081 ns at the fast one, with a 5% derate and no route violation (flow/run.sh on the working tree of revision caadb93). At the slow process the critical path was 0.26 ns slower at -40 C than at 100 C on this layout, so the cold Liberty is the slow corner.

## Bank: strobe chain started from a copy of a search line
The bank's chain first started its stages from a search line of its own, driven by a copy of the column driver and loaded as a column, so that it would follow the longer search lines. On the schematic at ss, stage T then came at 1.21 of a nominal row's crossing (STN's 50% edge) with 5 cells and at 1.29 with 9: from the search line's edge to STN the stage's detector, its buffers, the select gate and the strobe drivers add some 0.3 ns that the row's match line does not have, so no cell count reached the window. The stages now start from PHI, the edge that starts the search-line drivers. With a lightly loaded copy of the driver in place of the full column the edge ratios at the skew corners moved by under 1%, so the spread between them comes from elsewhere (below).

## Bank: footer gate late
FOOT was first a NOR of phi_b and SE and two inverters, three gates after phi_b like the search lines. On the schematic at ss FOOT reached 90% at 0.62 ns after the clock's 50%, while the search lines reached 10% at 0.34 ns, so the footers were still turning on as the rows began to discharge. FOOT is now a NAND of CLK, done_b and SE beside PHI's own gate, with one 64/128 inverter: 90% at 0.25 ns, 90 ps ahead of the search lines' 10% at ss on the extracted row (bank strobe bench). done_b and SE are settled when CLK rises, so their devices sit at the foot of the stack and only CLK's device is in the rising path.

## Bank: strobes lost in writes
The chain's footer copies were first gated by FOOT itself. In a write SE is low, so FOOT stays low, the copies never discharge, STL never comes and PHI stays up until CLK falls. The bank slice's replay then stopped with a word line at 1.6 V at the clock's fall, three times, when the controller moves WSEL and D. The copies now take FOOTS, the same gate without SE, scaled to their five footers so that it rises with FOOT. A write ends at STL as in the 16-row macro.

## Bank: load rows' reference lines started at 0 V
The slice's 28 load rows share one reference line with each device 28 times. Under `uic` its node started at 0 V and drew VREF down to 0.68 V through the transmission gates in the first 10 ns at ss, so a search at the first clock edge read every row wrong. The bank's state include sets that node to VDD/2 with the rows' own reference lines.

## Bank: tT over the crossing at the five corners
With 6 cells in stage T the bank strobe bench on the extracted row puts tT at 1.180 of the nominal crossing at ss, 1.073 at tt, 1.072 at ff, 1.039 at nslow_pfast_cold and 1.088 at nfast_pslow_hot (`make bank`, doc/bank.md), at the amplifier's sampling instant, with the +150 mV row flagged and no nominal row flagged at each. The plan's window is 1.08 to 1.12. Cells tried in stage T: 12, 9 and 5 with the stages started from a copy of a search line (schematic edge ratio 1.29 down to 1.21 at ss), then 13, 12, 9, 6 and 3 from PHI (extracted: 1.23 at 9, 1.18 at 6, 1.13 at 3 at ss). Fewer cells lower every corner alike, and the spread of 14% stays: ss is high because its slow PMOS delays the chain's rising edges (detector, tap buffer, the strobe driver's two inverters), which the row's discharge does not have, and nslow_pfast_cold is low for the same reason the other way. The 16-row chain holds 4% with the same stage on a lighter strobe load. A further attempt doubled the PMOS of the detector, the tap buffer and the strobe driver's first and last stages (the last from 96 to 144 um): with 6 cells tT came at 1.073 at ss, 0.963 at ff, 0.951 at nslow_pfast_cold and 0.966 at nfast_pslow_hot, a spread of 12%, and nominal rows were flagged at the fast corners until cells were added back, so it was not kept. The detector's PMOS alone moves every corner together: at 0.42 um (with its NMOS pull-up at 3 um) tT came at 1.273 at ss, 1.128 at tt, 1.110 at ff and 1.099 at nslow_pfast_cold, and at 3 um at 1.125, 0.995, 0.964 and 0.994, so neither was kept. 6 cells keep the +150 mV row flagged with 4% to spare at ss and nominal rows unflagged with 4% at nslow_pfast_cold. The window stays listed in `signoff/pending`.

## Bank: footer's standby saving
In standby (CLK low for 100 us, search lines low) the bank's footer bench at ff, 1.95 V, 105 C gives 123.3 pA of match-line leakage with the footer and 373.8 pA on the same drawn row with VSR on VSS, a saving of 3.0 times against the plan's 5. VSR settles at 55 mV. With the footer in series the stacks' subthreshold path is cut several times more, but what is left is the junction leakage of the 32 data devices' drains on ML and of the precharge device, which no footer reaches. On the schematic the widths tried gave 2.6 (2 um) to 1.7 (24 um) times, so a narrower footer does not reach 5 either and costs the one-bit miss more than the 5% allowed. The whole row's supply current (308 nA at ff) hardly moves, because the storage latches leak far more than the match line. The figure stays listed in `signoff/pending`.

## Bank: droop in evaluate with and without the footer
The reference paper argues that a shared footer also lowers the match line's droop in evaluate through the stack effect. Measured on the drawn row at ff with strobes at fixed instants, a matching line droops 31.9 mV by STL with the footer and 24.7 mV with VSR on VSS; the leakage part of it (ML's fall rate before STN times its floating time) is 0.13 and 0.16 mV. The droop in evaluate is coupling and the amplifiers' kick, not leakage, and the footer, which lets VSR rise some 50 mV while a row discharges, adds to it. The footer's gain is in standby only.

## Bank: VSR floats up between searches
FOOT is low in precharge and in writes, so VSR floats. In the bank slice at ss the highest VSR of the four rows over the run was 615 mV. When and through what it rises was not traced; the drawn row couples VSR to WL (7.8 fF) and to ML (8.6 fF), and the word line rises in every write with VSR floating. FOOT pulls VSR down at the next search, 90 ps before the search lines reach 10% at ss, and the slice read no wrong bit. A longer lead, or a weak device holding VSR low while FOOT is off, would be needed if FOOT came later.

## Bank: nominal rows flagged away from ss
The bank strobe bench tests one bit, bit 0, and flags no nominal row at any corner. The bank slice runs the whole test, every bit of the pattern and of its complement, and at tt, ff and both skew corners it flagged all three nominal rows beside the +150 mV row, with FAIL_WORD clear and no wrong bit in use (`make bank`, doc/bank.md). There tT comes at only 1.04 to 1.09 of bit 0's crossing. Which of the test's searches read a match at tT was not read from the waveforms; a bit whose miss crosses later than bit 0's, or the complement pattern's, would flag the row with that little margin. At ss, where tT is 1.180, no nominal row is flagged, and the specification takes the speed word there. A flagged nominal row costs speed and not function: it is read at tL, where test mode checked every late answer. The cure is the same as for the window above, a chain whose delay follows the rows' at the fast-PMOS and fast corners as it does at ss; it is not built, and the slice's flags stand in `signoff/pending`.
