# DABTAG datasheet

DABTAG is a 16-entry by 16-bit content-addressable tag macro for the CAM-tag cache of a low-power embedded processor, on the SKY130 1.8 V devices. A search compares a 16-bit key with the 16 stored tags at once and returns a 16-bit match vector one clock cycle after the request. It is designed to search correctly at every corner from 1.60 to 1.95 V and from -40 to 105 C once each part carries the speed word that its production test finds.

Each row has a precharged match line (ML), which any cell whose bit differs from the key pulls down, and a reference line (RL) built like it and charged to VREF = 0.5 x VDD between searches. Two sense amplifiers compare ML with RL, one at a normal strobe (tN) and one at a late strobe (tL). Both strobes are derived from the clock by a chain whose stages copy the match line's discharge. A row whose match line falls slowly, because of process variation in its compare stacks, can read a one-bit miss as a match at tN. Production test finds such rows and the controller then takes their match from the late amplifier. The technique follows Bennaser and Moritz, "Power and Failure Analysis of CAM Cells Due to Process Variations", section IV.

The macro is the array and its controller. The array (cells/dabtag_array.sp) holds the 16 rows, the column drivers, the strobe chain, the clock buffer and the VREF decoupling, and the controller (rtl/dabtag_ctrl.sv) drives it. The system talks to the controller.

## Operation

A search starts at the rising edge of CLK. The precharge is released, the search-line drivers put the key on the search lines, and every row that differs from the key in any bit discharges its match line. The normal strobe fires the first amplifier of every row and the late strobe the second. The evaluate phase then ends by itself, well before CLK falls, and each amplifier's latch holds its answer (MN or MT, high for a match) through the next precharge. At the falling edge the controller samples MN and MT and sets MATCH[r] = MT[r] for the rows whose SPEED bit is set, MN[r] for the others.

A write raises the word lines of the selected rows in the high phase of CLK while the write drivers hold the bit lines. One row can be written, or all rows at once with the same word.

Every operation takes one clock cycle. The controller takes a request at a falling edge of CLK, launches it to the array at the same edge, and returns its result at the next falling edge.

## Pins

Controller, toward the system:

| Pin | Direction | Function |
|---|---|---|
| clk | in | CLK, 100 MHz, 50% duty. Low is precharge, high is evaluate. |
| rst_n | in | Asynchronous reset, active low. Clears MATCH, SPEED_WORD, FAIL_WORD and TEST_DONE. |
| req_valid | in | A request is present. Taken at the falling edge of CLK while ready is high. |
| req_op[1:0] | in | 0 writes req_data into every row, 1 writes req_data into row req_row, 2 searches key req_data, 3 starts test mode with pattern req_data. |
| req_row[3:0] | in | Row of a single-row write. |
| req_data[15:0] | in | Write data, search key or test pattern. |
| speed[15:0] | in | SPEED, the fused speed word. Bit r set takes row r's match from its late amplifier. |
| match[15:0] | out | MATCH, the match vector of the last search. |
| hit | out | Any bit of MATCH set. |
| match_valid | out | High for one cycle from the falling edge at which a search's MATCH is taken. |
| speed_word[15:0] | out | SPEED_WORD, rows that test mode found slow. |
| fail_word[15:0] | out | FAIL_WORD, rows whose late amplifier answered wrongly in test mode. |
| test_done | out | Test mode has finished and the two words are final. |
| ready | out | Low while test mode runs. Requests are not taken then. |

Array, between the controller and the analog macro:

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.60 to 1.95 V |
| VREF | analog in | 0.5 x VDD from the system through its source resistance (5 kOhm in every bench). The array holds four 25 x 25 um MIM capacitors, about 5 pF, on it. |
| CLK | in | The controller's clock |
| TEST | in | Strobes the normal amplifiers at tT in place of tN |
| SE, K[15:0] | in | Search enable and key |
| WE, WSEL[15:0], D[15:0] | in | Write enable, row select (one row, or every row) and write data |
| MN[15:0], MT[15:0] | out | Match of each row at the normal and at the late strobe, held until the next strobe |

## Timing

Every input of the array (TEST, SE, K, WE, WSEL, D) is launched by the controller at the falling edge of CLK and holds through the following precharge and evaluate phases. MN and MT are sampled at the falling edge that ends the evaluate phase. The rising edge is used only inside the array, since the strobes come 0.7 to 2.7 ns after it. A system that drives the array without the controller must keep these edges: inputs move only while CLK is low, and MN and MT are read at the falling edge.

The strobes follow the match line's speed, so their instants move with the corner. The table gives them in ns after the 50% point of CLK rising, from `signoff sim demo/demo.toml demo --out build/demo/corners` (tt, ff and the skew corners) and `make datasheet-curves` (ss) on the working tree at revision caadb93 with uncommitted work, drawn row's extraction with the strobe chain, clock buffer and drivers as schematics. The crossings are those of a one-bit miss, ML through RL, without mismatch.

| Instant, ns after CLK | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot |
|---|---|---|---|---|---|
| tT, STN in test mode | 0.852 | 1.122 | 0.745 | 0.984 | 0.802 |
| tN, STN in use | 1.105 | 1.428 | 0.966 | 1.266 | 1.020 |
| tL, STL | 1.849 | 2.301 | 1.650 | 2.084 | 1.708 |
| crossing of a nominal row | 0.839 | 1.159 | 0.739 | 1.047 | 0.792 |
| crossing of a row with its stacks at +150 mV | 0.997 | 1.448 | 0.819 | 1.353 | 0.879 |

STN is a pulse of 315 to 529 ps and STL one of 359 to 624 ps over the five corners, and the normal amplifier samples its inputs 62 to 159 ps after the STN edge (strobe bench on the extracted row, CI's run on a clean clone of revision 7b6d417). A row can therefore still stand above RL at the edge and read a miss, as the nominal row does at ss and nslow_pfast_cold in the table.

The supply and the clock must run for at least 200 ns before test mode starts (design review R20). VREF charges through its source resistance into the decoupling with a time constant near 30 ns. In the first trim benches, which started with VREF discharged, it was still 70 to 130 mV low at the first test search, some 61 ns in, which put the nominal rows' crossings some 7% late, enough to flag them.

## Supply and temperature

| Condition | Range |
|---|---|
| VDD | 1.60 to 1.95 V |
| Temperature | -40 to 105 C |
| VREF | 0.5 x VDD |
| CLK | 100 MHz, 50% duty |
| Production test | 1.60 V, -40 C |

The specification's five corners are tt (1.80 V, 27 C), ss (1.60 V, -40 C), ff (1.95 V, 105 C), nslow_pfast_cold (the kit's fs card, 1.60 V, -40 C) and nfast_pslow_hot (the kit's sf card, 1.95 V, 105 C). The open items of the sign-off are listed in signoff/pending.

## Production test

Each part is tested once and its speed word fused onto SPEED. The tester:

1. applies VDD = 1.60 V with the part at -40 C, VREF = 0.5 x VDD, and CLK at 100 MHz, and waits at least 200 ns;
2. resets the controller (rst_n low, then high);
3. requests test mode (req_op = 3) with any pattern P in req_data, and waits for test_done, 37 cycles after the request is taken;
4. reads SPEED_WORD and FAIL_WORD;
5. rejects the part if any bit of FAIL_WORD is set;
6. fuses SPEED_WORD onto the SPEED pins.

Test mode writes the complement of P and then P into every row, searches P with each of its 16 bits inverted in turn and then P itself, and repeats both with the complement of P, so that both compare stacks of every cell are exercised. A row whose MN and MT differ in any of these searches gets its SPEED_WORD bit, and a row whose MT is wrong in any of them gets its FAIL_WORD bit, since the late strobe cannot repair it. In test mode the normal amplifiers fire at tT, earlier than tN, so a row that passes the test has the further discharge from tT to tN as a guard band in use. Test mode leaves the complement of P in every row, so the tags must be written again afterwards.

A part with a missing or wrong fuse still searches, but not always correctly:

| SPEED bit of a row | Row found slow in test | Row found nominal |
|---|---|---|
| set | correct, as tested | correct. The match is taken at tL, where every row's late answer was checked in test (FAIL_WORD). It settles later than MN but before the falling edge of CLK. |
| clear | can read a one-bit miss as a match, because the row's match line may still be above RL at tN | correct, as tested |

An unfused part (SPEED = 0) therefore runs every row on the normal strobe, and its slow rows can report false hits. The test temperature is fixed at -40 C. At 1.60 V and 105 C with the kit's fs card, outside the sign-off corners, the test strobe comes at only 1.023 of a nominal row's crossing, and test mode flags every row of a four-row slice, the three nominal rows beside a +150 mV row and all four rows of a slice without a shift, with FAIL_WORD clear and no wrong match bit in use (crossings run on the drawn row's extraction, doc/crossings.md, revision 98f3997; design review R26). A part tested hot would therefore run every row on the late strobe. It would still search correctly, since its late answers were right in test, but more slowly, and the speed word would no longer tell slow rows from nominal ones. A part tested cold is correct hot.

## Curves

![Match lines at ss](match_lines_ss.png)

The plot shows a nominal row and a row with both stacks of every cell at +150 mV, searched at ss through the real strobe chain, clock buffer and search-line drivers, with fourteen stand-ins loading the strobes and VREF as the other rows do. Written by doc/plot_match_lines.py from `make datasheet-curves` (`signoff sim demo/demo.toml demo --corner ss`, demo/demo.sp) on the working tree at revision caadb93 with uncommitted work, drawn row's extraction. With the key one bit off in test mode, the nominal line has crossed RL when its amplifier decides after tT and reads a miss, while the +150 mV line is still 294 mV above RL at the tT edge and reads a match. Both read a miss at tL, so the +150 mV row is flagged. With the row's own word both lines stay high and both rows read a match at tN and tL. In use the same one-bit miss is read at tN by both rows. The +150 mV row is then still 11 mV above RL at the STN edge and reads the miss only because its amplifier samples later, which leaves little margin for the mismatch and offset that a real row adds to the shift. At all five corners the same deck flags the +150 mV row alone, and with that row read at tL every answer in use is right.

![Energy and delay against supply](energy_delay.png)

Energy per search with one hit and the delay from CLK to MN of the hit row at the tt process and 27 C, from the array bench with the whole array and its controller, the drawn row's extraction in every row and the strobe chain, clock buffer, drivers and decoupling as schematics. Written by doc/plot_energy_delay.py from `make supply-sweep` (`signoff sim signoff/dabtag.toml array --corner tt --at vdd=1.6,1.7,1.8,1.95`) on the working tree at revision caadb93 with uncommitted work. The figures are recorded in doc/supply_sweep.csv.

| VDD, V | 1.60 | 1.70 | 1.80 | 1.95 |
|---|---|---|---|---|
| energy per search, pJ | 15.7 | 17.9 | 20.3 | 24.1 |
| CLK to MN, ns | 1.478 | 1.350 | 1.256 | 1.156 |
| wrong match bits | 0 | 0 | 0 | 0 |
| droop of a matching line at STL, mV | 24.0 | 12.1 | -1.6 | -21.8 |

The energy grows about as VDD squared. A negative droop is a matching line that stands above its level at the clock edge when it is read. At ff this was traced to the line's coupling to the search lines and PREB (design notes, "Droop on the drawn row").

![Slow-row and search-failure rates from the model](model_rates.png)

The model's predicted rates, from `make model-rates` (model/rates.csv, written by model/rates.py from the model bench's block simulations at each corner and supply, 4096 rows with a fixed seed, working tree of revision caadb93 with the model's work uncommitted). These figures come from the model, not from transistors. With the speed word taken at 1.60 V and -40 C, the model flags 65.7% of the rows at nslow_pfast_cold, 2.9% at ss, 0.05% at tt and none at ff and nfast_pslow_hot, and no row of the 4096 reads a wrong match in use at any supply of any corner (at most 0.07% a row at 95% confidence). The dashed lines give the slow-row rate of a test taken at the plotted supply and the corner's own temperature instead. The model misses part of what moves the test at nfast_pslow_hot, where trim_mc on transistors flagged 1 and 5 of 16 rows in two samples and the model flags none (model/README.md).

![The drawn row](row_layout.png)

The drawn row: the precharge at the left, 16 cells, then the reference line and both sense amplifiers at the right end. It is DRC-clean and matches its schematic in LVS, and its C-only extraction is the row in every array, slice, strobe and write bench. The picture is written by doc/plot_layout.py from the GDS under build/gds.

## The 32-row bank

The bank is a second product: 32 rows of the same 16-bit tags, the size of the reference paper's tag array, with a footer NMOS in each row shared by the compare stacks of its cells (Bennaser and Moritz, section V). Its pins are the 16-row macro's with 32 rows: WSEL[31:0], MN[31:0] and MT[31:0] at the array, and req_row[4:0], speed[31:0], match[31:0], speed_word[31:0] and fail_word[31:0] at the controller, which is the same RTL built with ROWS = 32. Timing, the test procedure and the fuses are those of the 16-row macro; test mode takes 37 cycles.

Between searches each row's footer is off, with its gate FOOT low while CLK is low and in writes. In standby, with CLK held low, it lowers the match line's leakage 3.0 times at 1.95 V and 105 C (123.3 pA a row with it, 373.8 pA with VSR on VSS), short of the 5 times planned, because the junction leakage of the data devices' drains on ML is not in the footer's path. The whole row's supply current, 308 nA there, is mostly the storage latches and does not move. In a search the footer is on; it makes a one-bit miss cross VREF 4.9% later at ss, and a matching line droops 31.9 mV by the late strobe at ff against 24.7 mV without it. The droop in evaluate is not leakage (its leakage part is 0.13 mV), so the footer does not lower it, as the paper suggests it might.

| Figure (bank, drawn row extracted, drivers and strobe chain schematic) | Limit | ss | ff |
|---|---|---|---|
| Wrong match bits, four-row slice with 28 rows of loads, test mode then use | 0 | 0 | 0 |
| +150 mV row flagged / other rows flagged by test mode | 1 / 0 at ss | 1 / 0 | |
| Least ML - RL at the strobe in use after trim, slice, mV | at least 90 at ss | 422.6 | |
| Search lines' 50% after CLK's 50%, ns | at most 0.45 | 0.425 | |
| tT over the nominal crossing at the sampling instant | 1.08 to 1.12 | 1.180 (missed) | 1.072 (missed) |
| tL over tN | at least 1.5 | 1.585 | 1.662 |
| Match line's standby leakage without over with the footer | at least 5 at ff | | 3.03 (missed) |
| Matching ML's droop at the late strobe, mV | at most 60 at ff | | 31.9 |
| One-bit-miss crossing with over without the footer | at most 1.05 at ss | 1.049 | |

These come from `signoff run signoff/dabtag_bank32.toml` on the working tree of 25 December 2026 whose circuits are those of this revision. doc/bank.md records the slice and strobe bench at all five corners (`make bank`). There the slice reads no wrong bit at any corner, but away from ss test mode flags every nominal row beside the +150 mV row. A die of the fs card tested at 1.60 V and -40 C then runs every row on the late strobe, which costs speed and not function. The two missed figures and these flags are listed in `signoff/pending`.

## Reproducing the figures

`make demo` runs demo/demo.sp at tt in under a minute and writes build/demo/match_lines_tt.png, the same plot as above. It fails if the simulation fails or a strobe edge is missing. `make datasheet-curves` writes the plot at ss into doc/, and `make supply-sweep` runs the four whole-array runs of the supply sweep (each about 37 CPU-minutes and 3.6 GB) and records them, failures included. `make model-rates` runs the model bench over the grid of corners and supplies (43 runs, about 25 minutes on two cores) and writes model/rates.csv and doc/model_rates.png. None of them is part of CI.

## Figures at each corner

<!-- rows table: written by doc/datasheet_table.py -->
Figures from CI's run on a clean clone of revision 86bb529; an empty cell is a corner at which the specification does not take that row.

| Row | Limit | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot | Unit | Source |
|---|---|---|---|---|---|---|---|---|
| Whole array, wrong match bits over the write and search sequence, typical | at most 0 | 0 |  |  |  |  | bits | extracted row |
| Whole array, wrong match bits over the write and search sequence, every corner | at most 0 | 0 | 0 | 0 | 0 | 0 | bits | extracted row |
| Sense-amplifier input offset sigma, untrimmed, transistors | at most 20 | 14.04 (sigma of 40 samples) |  |  |  |  | mV | schematic |
| Worst match-line differential against the reference at the strobe in use, after trim, extracted | at least 90 |  | 131.1 (worst of 6 samples, 131.1 to 234.6) |  |  |  | mV | extracted row |
| Droop of a matching match line at the late strobe, extracted | at most 60 |  |  | -40.17 |  |  | mV | extracted row |
| Write margin by word-line sweep, extracted cell | at least 200 |  | 554.7 |  |  |  | mV | extracted row |
| Late strobe delay over normal strobe delay, from the clock edge | at least 1.5 | 1.668 | 1.603 | 1.7 | 1.656 | 1.669 | x | extracted row |
| Four-row slice, pull-down pair of one row at +150 mV: that row flagged | at least 1 |  | 1 |  |  |  | rows | extracted row |
| Four-row slice, pull-down pair of one row at +150 mV: no other row flagged | at most 0 |  | 0 |  |  |  | rows | extracted row |
| Four-row slice with that speed word fused: wrong match bits | at most 0 | 0 | 0 | 0 | 0 | 0 | bits | extracted row |
| Four-row slice without mismatch: rows flagged by test mode | at most 0 | 0 | 0 | 0 | 0 | 0 | rows | extracted row |
| Energy per search with one hit, transistors | at most 25 | 20.27 |  |  |  |  | pJ | extracted row |
| Search delay from clock edge to match output at the normal strobe, extracted | at most 2.0 (stretch) | 1.256 |  |  |  |  | ns | extracted row |
| Model against transistors, match-line differential at the normal strobe | at most 15 | 9.009 |  |  |  |  | % | model against the extracted row |
| Controller self-checking bench around the array model, failed checks | at most 0 | 0 |  |  |  |  | checks | RTL |
| Controller reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  |  |  |  | outputs | RTL |
| Controller through the stock flow, violations after detailed routing | at most 0 | 0 |  |  |  |  | violations | routed layout |
| Controller worst setup slack, slow corner, 5% derate | at least 0 | 0.4013 |  |  |  |  | ns | routed layout |
| Controller worst hold slack, slow corner, 5% derate | at least 0 | 0.2804 |  |  |  |  | ns | routed layout |
| Controller worst setup slack, fast corner, 5% derate | at least 0 | 1.457 |  |  |  |  | ns | routed layout |
| Controller worst hold slack, fast corner, 5% derate | at least 0 | 0.0806 |  |  |  |  | ns | routed layout |
<!-- end of rows table -->

The controller's rows are taken once and stand in the tt column: the reset test and the bench run in Icarus, and the slack rows come from the routed controller timed at the kit's ss_n40C_1v60 Liberty (slow) and ff_n40C_1v95 (fast). The drawn row is DRC-clean and LVS-matched in the same run (signoff/dabtag_row.toml). Open items stand in signoff/pending.
