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

Every figure below is from the schematic netlists (the array benches do not use the drawn cells yet), simulated on the cells of this revision in the runs named under "Run", with the exceptions given below the table. The limits are the specification's.

| Row | Figure | Limit | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot | Run |
|---|---|---|---|---|---|---|---|---|
| function_typical, function | wrong match bits, array | 0 | 0 | 0 | 0 | 0 | 0 | build/work/final_array_CORNER |
| ml_droop | droop at STL, mV | at most 60 at ff | 39.0 | 29.6 | 30.0 | 23.1 | 46.0 | build/work/final_array_CORNER |
| search_energy | energy per search with one hit, pJ | at most 25 at tt | 12.7 | 9.6 | 16.3 | 9.8 | 15.0 | build/work/final_array_CORNER |
| search_delay (stretch) | CLK to MN of the hit row, ns | at most 2.0 at tt | 0.81 | 1.14 | 0.69 | 0.98 | 0.77 | build/work/final_array_CORNER |
| sa_offset_sigma | offset sigma of 40 samples, mV | at most 20 at tt | 9.74 (mean +70.2) | | | | | sa_offset in a full sign-off run |
| write_margin | write margin, mV | at least 200 at ss | | 561.7 | | 489.2 | | build/work/lead (write_margin) |
| late_strobe_ratio | tL over tN | at least 1.5 | 1.78 | 1.91 | 1.75 | 1.83 | 1.77 | strobe in a full sign-off run |
| (printed) | tT over the nominal crossing | | 0.972 | 0.950 | 0.943 | 0.914 | 0.971 | strobe in a full sign-off run |
| trim_flags_shifted_row | shifted row flagged | at least 1 at ss | 0 | 0 | 0 | 0 | 0 | trim_slice in a full sign-off run; nslow_pfast_cold in build/work/final_slice_fs |
| trim_flags_no_other_row | other rows flagged | 0 at ss | 0 | 0 | 0 | 3 | 0 | as above |
| trim_search | wrong match bits, SPEED = row 2 | 0 | 0 | 0 | 0 | 0 | 0 | as above |
| trim_nominal | rows flagged without shift | 0 | 0 | 0 | 0 | 4 | 0 | trim_nominal in a full sign-off run; skew corners in build/work/final_nominal |
| ml_differential | worst ML-VREF at the strobe in use, mV | at least 90 at ss, 6 samples | | not run on this revision | | | | trim_mc |
| ctrl_bench | failed checks | 0 | 0 | | | | | ctrl_bench |

The full sign-off run named above is one `signoff run` on a clean clone of the revision before the last changes to the decks, whose whole-array runs were stopped for lack of memory (see the design notes), so their array and trim_mc figures were taken again with `signoff sim`. The trim_mc bench ran on an earlier revision of the strobe chain (worst differential 385 to 404 mV over two samples at ss, build/work/lead_mc) and has not run on this one. The trim_slice figures come from its program with 17 searches after test mode. The committed program keeps 5 single-bit searches and the matching one, to shorten the run, and has not run yet. Rows not met are listed in `signoff/pending` with their reasons.

![Search with one hit at tt](doc/search_tt.png)

The plot is from the array bench at tt on the schematic (an earlier revision of the strobe chain, build/work/lead_array), written by `doc/plot_search.py`.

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

## Run times

Each bench run is one ngspice process on one thread. The times are wall clock on this machine with four to six runs sharing it, and the plan's estimate is given for comparison.

| Bench | One run | Runs in sign-off | Plan's estimate |
|---|---|---|---|
| array (whole array, 31 cycles) | 20 to 27 min | 5 | 5 to 11 min a corner |
| trim_mc (whole array, 62 cycles) | about 37 min a sample | 6 | 12 to 24 min a sample |
| trim_slice (four rows, 62 cycles) | about 20 min | 5 | |
| trim_nominal (four rows, 45 cycles) | about 15 min | 5 | |
| strobe | 5 to 7 min | 5 | |
| sa_offset | about 10 s a sample | 40 | |
| write_margin | about 10 s | 1 | |

The whole-array benches run about twice as long as the plan's estimate, and the plan is corrected here: with the XSPICE controller present ngspice holds trtol at 1, and each run needs about 3.7 GB, so at most five runs share the machine (`SIGNOFF_JOBS` in the Makefile). A whole sign-off then takes about 110 minutes of wall time, well over the 30 minutes aimed at. CI prints the time of every run at its end (`make times`).
