# DABTAG

DABTAG is a 16-entry by 16-bit content-addressable tag macro for the CAM-tag cache of a low-power embedded processor, on the SKY130 1.8 V devices (nfet_01v8 and pfet_01v8). A search compares a 16-bit key with every stored tag at once and returns a 16-bit match vector. It is meant to search correctly at every corner from 1.60 to 1.95 V and -40 to 105 C.

Each row has a precharged match line (ML) that any mismatching cell pulls down, a reference line (RL) built like ML and charged to VREF = 0.5 x VDD between searches, and two single-ended StrongARM sense amplifiers that compare ML with RL. One fires at a normal strobe (STN) and one at a late strobe (STL), both derived from the clock by a chain whose stages copy the match line's discharge and its detection. In production test a SystemVerilog controller searches keys that miss every row by one bit, and the row's own word, and marks the rows whose two answers differ as slow. That speed word is fused, and in use the match of a slow row is taken from its late amplifier. The technique follows Bennaser and Moritz, "Power and Failure Analysis of CAM Cells Due to Process Variations", section IV.

```
            K[15:0] SE        D[15:0] WE                 WSEL[15:0]
               |                 |                           |
        +------v------+   +------v------+             +------v------+
        | sl_driver   |   | write_driver|             | wl_driver   |  x16 rows
        |  x16 cols   |   |  x16 cols   |             +------+------+
        +--+-------+--+   +--+-------+--+                    | WL
           SL     SLB        BL     BLB                      |
   PREB  +-v-------v---------v-------v---------------------- v ------+
  ------>| ml_precharge | cam10t | cam10t | ... x16 | ML ---+---------|---> sense_amp (STN) --> MN[r]
         |                dabtag_row  x16   ref_line RL -----+---------|---> sense_amp (STL) --> MT[r]
         +-------------------------------------------------------------+         ^ VREF (vref_decap)
  CLK --> clock_buffer --> PREB, PHI to the drivers, end of evaluate              |
      \-> strobe_gen (TEST) --> STN, STL pulses ----------------------------------+
  MN, MT --> dabtag_ctrl (SystemVerilog): test mode, speed word, match select --> MATCH[15:0]
```

## Results

Every figure below comes from CI's own run on a clean clone of revision a2b783d (`make check`), on the schematic netlists: the array benches do not use the drawn row yet. The limits are the specification's. Rows not met or not built stand in `signoff/pending` with their reasons.

| Row | Figure | Limit | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot |
|---|---|---|---|---|---|---|---|
| function_typical, function | wrong match bits, array | 0 | 0 | 0 | 0 | 0 | 0 |
| ml_droop | droop of the matching line where STL starts, mV | at most 60 at ff | 76.0 | 133.1 | 9.0 | 92.3 | 92.1 |
| search_energy | energy of a search with one hit, pJ | at most 25 at tt | 15.8 | 12.4 | 19.8 | 12.7 | 18.4 |
| search_delay (stretch) | CLK to MN of the hit row, ns | at most 2.0 at tt | 0.951 | 1.267 | 0.849 | 1.111 | 0.890 |
| (printed) | VREF at the first search, array, V | | 0.901 | 0.801 | 0.976 | 0.801 | 0.976 |
| (printed) | STN / SL 50% after CLK, array, ns | | 0.865 / 0.276 | 1.127 / 0.409 | 0.784 / 0.231 | 0.994 / 0.333 | 0.819 / 0.259 |
| (printed) | STN / SL in use, trim_slice, ns | | 0.872 / 0.265 | 1.142 / 0.389 | 0.779 / 0.225 | 1.004 / 0.316 | 0.814 / 0.250 |
| (printed) | STN at tT / SL in test, trim_nominal, ns | | 0.677 / 0.265 | 0.929 / 0.389 | 0.583 / 0.226 | 0.802 / 0.317 | 0.629 / 0.250 |
| sa_offset_sigma | offset sigma over 40 samples, mV | at most 20 at tt | 11.66 | | | | |
| ml_differential | worst ML - RL at the strobe in use after trim, 6 samples, mV | at least 90 at ss | | 131.7 (samples 231.1, 206.5, 131.7, 205.1, 220.7, 159.4) | | | |
| (printed) | worst ML - VREF, same searches, mV | | | 20.1 to 124.7 | | | |
| write_margin | write margin, mV | at least 200 at ss | | 561.7 | | | |
| late_strobe_ratio | tL over tN | at least 1.5 | 1.673 | 1.597 | 1.738 | 1.642 | 1.669 |
| trim_flags_shifted_row | shifted row flagged | at least 1 at ss | 1 | 1 | 1 | 1 | 1 |
| trim_flags_no_other_row | other rows flagged | 0 at ss | 0 | 0 | 0 | 0 | 0 |
| trim_search | wrong match bits, row 2 fused late | 0 | 0 | 0 | 0 | 0 | 0 |
| trim_nominal | rows flagged without shift | 0 | 0 | 0 | 0 | 0 | 0 |
| (printed) | FAIL_WORD of trim_slice / trim_nominal | | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| ctrl_bench | failed checks | 0 | 0 | | | | |
| model_agreement, ctrl_reset, ctrl_flow rows | | | not built (pending) | | | | |

In trim_mc no sample had a wrong match bit, a FAIL_WORD bit or a flagged row. The normal strobe comes about 195 ps after the test strobe at ss, and every matching or one-bit-mismatching row then stood at least 131.7 mV from its RL at the strobe in use (design notes, "Differential after trim"). These six samples are other draws than those of CI's run on ba3efb6 (159.3 mV at worst), as the ledger below explains; the design aims at 140 mV.

The droop is read where STL leaves 10% of the supply, because the amplifier's compensating capacitors lift ML and RL together on the STL edge. The falling STN pulse pulls a matching line down for a while through the same capacitors, and how much of that is left at the read depends on the gap between the pulses. With the later STL of revision ba3efb6 the figure at ff fell from 43.7 to 8.8 mV (9.0 mV in this run), while tt and the skew corners still read 76 to 133 mV (design notes, "Compensating capacitors move a matching line").

The planted circuit fault (tests/faults/late_stage_copies.patch, 47 stack copies in stage L of the strobe chain in place of 74) is caught by the faults check of the same run: late_strobe_ratio falls under 1.5.

![Search with one hit at tt](doc/search_tt.png)

The plot is written by `doc/plot_search.py` from the array run at tt of CI's run on a clean clone of revision dbcfbe3 (extracted row); the tables above are still those of revision a2b783d, on the schematic.

## Strobe bench

The strobe bench holds the strobe chain and the clock buffer with the loads of sixteen rows, two real rows (one nominal, one with the stack of column 0 at +150 mV) and a probe row. Each amplifier decides against its previous answer both ways, and the sampling instant at tT is found by sliding the shifted row's crossing until its STN amplifier flips. These figures come from the strobe runs of the same CI run (schematic).

| Figure | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot | Target |
|---|---|---|---|---|---|---|
| tT / tN / tL after CLK, ns | 0.683 / 0.869 / 1.455 | 0.937 / 1.132 / 1.808 | 0.597 / 0.779 / 1.353 | 0.811 / 1.001 / 1.643 | 0.642 / 0.821 / 1.370 | |
| tT over the nominal crossing at the sampling instant | 1.081 | 1.110 | 1.052 | 1.049 | 1.049 | 1.04 to 1.12 |
| sampling instant after the STN edge, ps | 47 | 105 | 31 | 82 | 29 | |
| margin of the +150 mV row before its crossing at tT, mV | 83 | 114 | 110 | 196 | 104 | at least 24 at ss |
| kick left in ML - RL at the decision, mV | 1.2 | -0.6 | 0.1 | 2.2 | 0.3 | at most 10 |
| VREF from idle between STN and the end of STL, mV | 3.7 | 3.0 | 2.9 | 2.7 | 3.4 | at most 10 |
| RL - VREF when the evaluate phase starts, mV | 0.3 | 2.6 | 0.5 | 4.0 | 0.3 | at most 5 |
| C_RL over C_ML near VREF | 1.053 | 0.947 | 1.052 | 1.008 | 1.045 | 0.9 to 1.1 |
| STN / STL pulse, ps | 346 / 441 | 495 / 627 | 289 / 361 | 456 / 570 | 314 / 404 | |
| slowest decision, ps | 177 | 327 | 133 | 297 | 137 | inside its pulse |

## Layout

`layout/draw_row.py` draws the row's blocks with gdstk on the kit's layers up to met4, and `make layout` writes them under build/gds. cam10t is 4.0 x 4.825 um and ml_precharge 2.0 x 4.825 um. The search and bit lines run vertically on met2, and ML, WL and the supplies horizontally on met1. The supply rails are centred on the cells' edges, so rows stack with every other one mirrored.

The whole row is 118.0 um long: the precharge, the 16 cells, the two sense amplifiers (19.0 um each) and the reference line (13.6 um) at the far end. The STN amplifier is mirrored, so the two input pairs meet in the middle, and ML and RL run side by side through both amplifiers with a VSS track between them over the latches. Each input pair is drawn as four fingers per device, A A B B B B A A, between dummies. STN, STL, VREF and PREB are vertical met2 columns, shared by the rows of the array.

The two kick capacitors of each amplifier (XCCI and XCCR, MIM on met3, capm and met4) sit over its input pair on one met3 plate, which is STB. Unrelated met3 must keep 1.34 um from a MIM, so IN is brought up to met4 at the pair's outer edge and REF over the latch, and each reaches its top plate on a met4 strap. The reference line starts with its load devices on one strip of 1.2 um fingers (seven on data fingers over seven off search fingers, then four off data fingers on RL), followed by the transmission gate in two fingers a device, its two inverters on one strip and the 0.5 um dummy.

`signoff run signoff/dabtag_row.toml -j 2` checks the drawn blocks in about 40 s: DRC in Magic and KLayout, LVS in netgen, a capacitance-only extraction, two benches on the extracted cell part and one on the whole extracted row. In CI's run on a clean clone of revision a2b783d it found no DRC error and matched every listed cell:

| Cell | Compared with | Devices |
|---|---|---|
| cam10t, ml_precharge | cells/cam10t.sp, cells/ml_precharge.sp | 10, 1 |
| ref_line | cells/ref_line.sp | 10 |
| sense_amp | cells/sense_amp.sp | 21 |
| sense_amp_pair, sense_amp_latch, sense_amp_sr | references of the amplifier's parts under tests/cases | 3, 8, 8 |
| row_cells | the precharge and 16 cells | 161 |
| row_stack | three rows, the middle one mirrored | 483 |
| row_amps | the cells and both amplifiers | 203 |
| dabtag_row | cells/dabtag_row.sp less its wire estimates CML, CRL and CWL (tests/cases/dabtag_row.sp) | 213 |

PREB is drawn as two columns, one at the precharge and one at the reference line, and the array joins them above the rows. Two planted layout faults are caught by LVS: crossed search lines in cell 5 (row_cells) and a kick capacitor hung on RL in place of ML (dabtag_row).

The row_search bench runs two searches on the whole extracted row, one with the stored word and one with bit 0 flipped, with 5 ns of precharge before each. The strobes are driven by the bench 0.9 ns (STN) and 1.5 ns (STL) after the search lines rise, as pulses of 0.45 and 0.62 ns, the widths that the strobe chain gives at ss. These figures come from the same CI run (build/signoff/dabtag_row/spec/values.csv), on the extracted layout. The specification sets no limit on the row alone with strobes driven, so the row_search figures are printed only.

| Figure | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot | Limit |
|---|---|---|---|---|---|---|
| write margin (write_row), mV | | 554.5 | | | | at least 200 at ss |
| ML capacitance near VREF, matching word (ml_load), fF | 46.3 | 44.6 | 45.7 | 43.9 | 44.9 | printed |
| ML capacitance from VDD to VREF (ml_load), fF | 30.5 | 29.1 | 31.5 | 28.5 | 31.6 | printed |
| ML - RL at STN, matching word (row_search), mV | 958 | 837 | 1050 | 838 | 1052 | printed |
| RL - ML at STN, one bit mismatching (row_search), mV | 541 | 300 | 667 | 310 | 626 | printed |
| RL - ML at STL, one bit mismatching (row_search), mV | 804 | 656 | 873 | 670 | 847 | printed |
| droop of the matching ML at STL (row_search), mV | 31.8 | 29.5 | 16.5 | -1.5 | 71.2 | printed |
| RL below VREF between the strobes, one bit mismatching (row_search), mV | 132.9 | 138.8 | 153.6 | 133.9 | 170.2 | printed |
| wrong answers of MN and MT over both searches (row_search) | 0 | 0 | 0 | 0 | 0 | printed |

The normal amplifier's decision on a miss leaves RL some 135 mV below VREF, because its REF device keeps a channel filled from the floating RL. With the 0.45 ns STL pulse of the earlier chain the late amplifier then kept the match answer of the first search at ss and nslow_pfast_cold. In a sweep of the bench's STL pulse it needed between 0.45 and 0.50 ns at both corners, and the chain now gives 627 ps at ss and 570 ps at nslow_pfast_cold (design notes, "Late strobe lengthened").

![The drawn row](doc/row_layout.png)

The plot is written by `doc/plot_layout.py` from the GDS under build/gds.

## Set-up and test

```
python3 -m pip install -r requirements.txt
make check
```

`make check` builds the co-simulation images and the replay images of the controller and the drawn row's GDS from source, runs the project's own tests (pytest), and then runs `signoff run` whole on each configuration under signoff/: signoff/dabtag.toml, every bench at every corner of the specification on the schematic, and signoff/dabtag_row.toml, the drawn row's DRC, LVS, extraction and its own benches. It needs ngspice 45, Icarus Verilog, Magic, netgen, KLayout and the SKY130 PDK under `PDK_ROOT`, and the sign-off command `signoff`, which the project uses as its sign-off tool and does not contain. The last line that `signoff` prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints at the end. CI runs `.ci/run`, which installs what it uses and calls `make check`.

While designing, one bench runs at one corner with `signoff sim signoff/dabtag.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the upper levels dabtag_row, dabtag_slice and dabtag_array written by cells/levels.py |
| rtl/ | the controller dabtag_ctrl.sv, and its self-checking bench around a timed array model in rtl/bench/ |
| benches/ | ngspice decks (array and trim decks written by decks.py), the controller's co-simulation and replay tops (benches/cosim/), bench programs, the replay script replay.py, the measurement script searches.py and the ledger script run_times.py |
| tables/ | gm/ID and delay tables of nfet_01v8 and pfet_01v8, written by tables/generate.py (`make tables`) |
| signoff/ | the sign-off configurations, a copy of the specification's limits, and the list of open items |
| crossings/ | the configuration of the crossings run (`make crossings`, outside CI) and its recorder |
| layout/ | the gdstk script that draws the row's blocks, and the decks of the row's configuration |
| tests/ | tests of the project's own scripts, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the design review and the design notes |

## Sign-off ledger

Each bench run is one ngspice process on one thread. The table is `make times` from CI's run on a clean clone of revision a2b783d on 8 cores, which ran 6 simulations at a time (the Makefile takes the number from the cores and the free memory, with RUN_MB = 3700 MiB for a whole-array run). CPU-minutes are ngspice's own count of analysis time; sa_offset and write_margin print none, so their wall time stands in. A transistor instance with m= counts once: the slices' twelve load rows are one row of devices with m=12.

| Bench | Transistor instances | Clock edges | Time points a cycle | CPU-minutes a run (longest) | Runs | Peak memory, GB | CPU-minutes in all | Plan's ledger |
|---|---|---|---|---|---|---|---|---|
| array | 4586 | 37 | 627 | 32.4 | 5 | 3.57 | 156.0 | 150 |
| trim_mc | 4586 | 76 | 226 | 29.4 | 6 | 3.48 | 167.6 | 120 |
| trim_slice | 2023 | 47 | 226 | 8.4 | 5 | 1.54 | 38.9 | 60 with trim_nominal |
| trim_nominal | 2023 | 40 | 225 | 6.8 | 5 | 1.54 | 33.6 | |
| strobe | 1547 | | | 1.7 | 5 | 1.21 | 5.9 | 10 |
| sa_offset | 45 | | | 0.4 (wall) | 40 | | 10.6 | 30 with the rest |
| write_margin | 545 | | | 0.2 (wall) | 1 | | 0.2 | |
| In all | | | | | | | 412.7 | 400 |

The planted fault reruns the strobe bench at the five corners, which took 113 s of wall time in the faults check; `make times` does not count those runs.

CI took 4594 s (76.6 minutes) in all, which misses the ledger's 75 minutes by 94 s, and the benches took 412.7 CPU-minutes against its 400. Both stay listed as unmet in `signoff/pending`. CI's run on revision ba3efb6 had taken 5574 s and 425.8 CPU-minutes at five runs at a time. Three levers were taken, each measured first (design notes, "Sign-off time: levers on the second circuit"):
- The slices' twelve load rows are one row whose devices are repeated by m. They are alike, without mismatch, and see the same inputs. This cut the slices from 2605 to 2023 transistor instances and from 87.2 to 72.5 CPU-minutes.
- The kit buf_2 receivers on CLK, MN and MT are now their 1.3 fF input load, which removed 198 transistors from a whole-array run. Its peak memory fell from 3.70 to 3.57 GB (ngspice's count, as in the table).
- With that peak, six whole-array runs fit in the machine's 23.2 GiB free, in place of five.

Six runs at once on 8 cores made each whole-array run slower: the five array runs took 156.0 CPU-minutes against 142.2 at five at a time, with 4% fewer transistors. So the sixth slot saved less wall time than its share.

The trim_mc samples are new draws. With a fixed seed each device takes the next draw in the deck's order (a short deck at ss with seed 3: one nfet placed before two others gave the second the draw that the first had taken without it), and the receivers came before the macro, so the macro's devices took other values than in the earlier run. Their worst differential is 131.7 mV, against 159.3 mV for the earlier draws.

signoff starts runs in the order of the specification's rows. The five array runs therefore go first with the forty offset samples beside them, then the six trim_mc samples, and the slices last. The last two trim_nominal runs ran with no other bench beside them. A 2-core machine cannot run this sign-off within CI's 120 minutes. The design notes ("Sign-off run time" and "Sign-off time: levers on the second circuit") give each lever that was measured and why it was or was not taken.
