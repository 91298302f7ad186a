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

Every figure below comes from CI's own run on a clean clone of revision acaede6 (`make check`), on the schematic netlists: the array benches do not use the drawn row yet. The limits are the specification's. Rows not met stand in `signoff/pending` with their reasons.

| Row | Figure | Limit | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot |
|---|---|---|---|---|---|---|---|
| function_typical, function | wrong match bits, array | 0 | 0 | no value (run void: time reversal in the shim; its waveforms read 0) | 0 | 0 | 0 |
| ml_droop | droop of the matching line where STL starts, mV | at most 60 at ff | 126.5 | | 43.7 | 129.0 | 147.8 |
| search_energy | energy of a search with one hit, pJ | at most 25 at tt | 15.3 | | 19.1 | 12.2 | 17.8 |
| search_delay (stretch) | CLK to MN of the hit row, ns | at most 2.0 at tt | 0.837 | | 0.732 | 0.991 | 0.784 |
| (printed) | VREF at the first search, array, V | | 0.901 | | 0.976 | 0.801 | 0.976 |
| (printed) | STN / SL 50% after CLK, array, ns | | 0.751 / 0.275 | | 0.666 / 0.231 | 0.874 / 0.333 | 0.712 / 0.259 |
| (printed) | STN / SL in use, trim_slice, ns | | 0.759 / 0.266 | 1.018 / 0.389 | 0.668 / 0.225 | 0.886 / 0.317 | 0.713 / 0.250 |
| (printed) | STN at tT / SL in test, trim_nominal, ns | | 0.671 / 0.266 | 0.926 / 0.389 | 0.579 / 0.226 | 0.802 / 0.317 | 0.629 / 0.250 |
| sa_offset_sigma | offset sigma over 40 samples, mV | at most 20 at tt | 11.66 (mean +4.6) | | | | |
| ml_differential | worst ML - RL at the strobe in use after trim, 6 samples, mV | at least 90 at ss | | -4.8 (samples 70.6, 101.4, 64.7, -4.8, 51.3, 63.0): not met | | | |
| (printed) | worst ML - VREF, same searches, mV | | | -112.4 to -9.0 | | | |
| write_margin | write margin, mV | at least 200 at ss | | 561.7 | | | |
| late_strobe_ratio | tL over tN | at least 1.5 | 1.690 | 1.604 | 1.765 | 1.649 | 1.689 |
| trim_flags_shifted_row | shifted row flagged | at least 1 at ss | 1 | 1 | 1 | 1 | 1 |
| trim_flags_no_other_row | other rows flagged | 0 at ss | 0 | 0 | 0 | 0 | 0 |
| trim_search | wrong match bits, row 2 fused late | 0 | 0 | 0 | 0 | 0 | 0 |
| trim_nominal | rows flagged without shift | 0 | 0 | 0 | 0 | 0 | 0 |
| (printed) | FAIL_WORD of trim_slice / trim_nominal | | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| ctrl_bench | failed checks | 0 | 0 | | | | |
| model_agreement, ctrl_reset, ctrl_flow rows | | | not built (pending) | | | | |

The droop is read where STL leaves 10% of the supply, because the amplifier's compensating capacitors lift ML and RL together on the STL edge; at tt and the hot skew corner the STN edge has pulled a matching line down by some 130 to 150 mV by then (design notes). In trim_mc no sample had a wrong match bit, a FAIL_WORD bit or a flagged row, yet the differential misses its limit in five samples of six.

![Search with one hit at tt](doc/search_tt.png)

The plot is written by `doc/plot_search.py` from the array run at tt of the same CI run (schematic).

## Strobe bench

The strobe bench holds the strobe chain and the clock buffer with the loads of sixteen rows, two real rows (one nominal, one with the stack of column 0 at +150 mV) and a probe row. Each amplifier decides against its previous answer both ways, and the sampling instant at tT is found by sliding the shifted row's crossing until its STN amplifier flips. These figures come from the strobe bench at each corner on the schematic, run on this circuit with the sign-off's solver settings before it was merged (those run folders are not kept). The CI run gives late_ratio again in the results table.

| Figure | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot | Target |
|---|---|---|---|---|---|---|
| tT over the nominal crossing at the sampling instant | 1.080 | 1.110 | 1.051 | 1.049 | 1.049 | 1.04 to 1.12 |
| margin of the +150 mV row before its crossing at tT, mV | 85 | 114 | 110 | 197 | 104 | at least 24 at ss |
| kick left in ML - RL at the decision, mV | 0.8 | -0.6 | 0.2 | 2.2 | 0.3 | at most 10 |
| VREF from idle between STN and the end of STL, mV | 3.7 | 3.0 | 2.9 | 2.7 | 3.4 | at most 10 |
| RL - VREF when the evaluate phase starts, mV | 0.3 | 2.9 | 0.5 | 4.1 | 0.3 | at most 5 |
| C_RL over C_ML near VREF | 1.052 | 0.947 | 1.052 | 1.008 | 1.044 | 0.9 to 1.1 |
| slowest decision, ps (its pulse) | 175 (321) | 333 (458) | 131 (263) | 292 (418) | 137 (289) | inside the pulse |

## Layout

`layout/draw_row.py` draws the row's blocks with gdstk on the kit's layers up to met4, and `make layout` writes them under build/gds. cam10t is 4.0 x 4.825 um and ml_precharge 2.0 x 4.825 um. The search and bit lines run vertically on met2, and ML, WL and the supplies horizontally on met1. The supply rails are centred on the cells' edges, so rows stack with every other one mirrored.

The whole row is 118.0 um long: the precharge, the 16 cells, the two sense amplifiers (19.0 um each) and the reference line (13.6 um) at the far end. The STN amplifier is mirrored, so the two input pairs meet in the middle, and ML and RL run side by side through both amplifiers with a VSS track between them over the latches. Each input pair is drawn as four fingers per device, A A B B B B A A, between dummies. STN, STL, VREF and PREB are vertical met2 columns, shared by the rows of the array.

The two kick capacitors of each amplifier (XCCI and XCCR, MIM on met3, capm and met4) sit over its input pair on one met3 plate, which is STB. Unrelated met3 must keep 1.34 um from a MIM, so IN is brought up to met4 at the pair's outer edge and REF over the latch, and each reaches its top plate on a met4 strap. The reference line starts with its load devices on one strip of 1.2 um fingers (seven on data fingers over seven off search fingers, then four off data fingers on RL), followed by the transmission gate in two fingers a device, its two inverters on one strip and the 0.5 um dummy.

`signoff run signoff/dabtag_row.toml -j 2` checks the drawn blocks in about 40 s: DRC in Magic and KLayout, LVS in netgen, a capacitance-only extraction, two benches on the extracted cell part and one on the whole extracted row. Its last run found no DRC error and matched every listed cell:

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

The row_search bench runs two searches on the whole extracted row, one with the stored word and one with bit 0 flipped, with 5 ns of precharge before each. The strobes are driven by the bench 0.9 ns (STN) and 1.5 ns (STL) after the search lines rise, as 0.45 ns pulses. These figures come from the last run above (build/signoff/dabtag_row/spec/values.csv), on the extracted layout. The specification sets no limit on the row alone with strobes driven, so the row_search figures are printed only.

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
| wrong answers of MN and MT over both searches (row_search) | 0 | 1 | 0 | 1 | 0 | printed |

At ss and nslow_pfast_cold the late amplifier keeps the match answer of the first search through the mismatching one, although RL is 656 and 670 mV above ML at its strobe. The normal amplifier's decision leaves RL some 135 mV below VREF, and at 1.60 V and -40 C the late amplifier's REF device then resolves too slowly for its pulse. The design notes give the schematic figures beside these ("Late amplifier kept a match on the extracted row").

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

Each bench run is one ngspice process on one thread. The table is `make times` from CI's run on a clean clone of revision acaede6 on 8 cores, which ran 5 simulations at a time (the Makefile takes the number from the cores and the free memory, since a whole-array run peaks at 3.7 GB). CPU-minutes are ngspice's own count of analysis time; sa_offset and write_margin print none, so their wall time stands in.

| Bench | Transistors | Clock edges | Time points a cycle | CPU-minutes a run (longest) | Runs | Peak memory, GB | CPU-minutes in all | Plan's ledger |
|---|---|---|---|---|---|---|---|---|
| array | 4784 | 37 | 584 | 24.8 | 5 | 3.69 | 119.4 | 150 |
| trim_mc | 4784 | 76 | 220 | 23.0 | 6 | 3.61 | 130.5 | 120 |
| trim_slice | 2605 | 47 | 217 | 7.1 | 5 | 1.98 | 34.6 | 60 with trim_nominal |
| trim_nominal | 2605 | 40 | 217 | 6.3 | 5 | 1.98 | 30.7 | |
| strobe | 1547 | | | 1.6 | 5 | 1.21 | 5.2 | 10 |
| sa_offset | 45 | | | 0.3 (wall) | 40 | | 8.0 | 30 with the rest |
| write_margin | 545 | | | 0.1 (wall) | 1 | | 0.1 | |
| In all | | | | | | | 328.4 | 400 |

CI took 4262 s (71 minutes) in all, against the ledger's 75 minutes and the 30 minutes aimed at; the drawn row's configuration takes under a minute of it. The five array runs go first and the six trim_mc samples next, because signoff starts runs in the order of the specification's rows, and memory allows five whole-array runs at once, so the sixth sample runs beside the short benches at the end. A 2-core machine cannot run this sign-off within CI's 120 minutes. The design notes ("Sign-off run time") give each lever that was measured and why it was or was not taken.
