# DABTAG

DABTAG is a 16-entry by 16-bit content-addressable tag macro for the CAM-tag cache of a low-power embedded processor, on the SKY130 1.8 V devices (nfet_01v8 and pfet_01v8). A search compares a 16-bit key with every stored tag at once and returns a 16-bit match vector. It is meant to search correctly at every corner from 1.60 to 1.95 V and -40 to 105 C. A second product, the 32-row bank, puts a footer shared by each row's compare stacks under the same rows (below, "The 32-row bank").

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

Every figure below comes from CI's own run on a clean clone of revision 86bb529 (`make check`), which gave the same figures as its run on 7b6d417 for every bench that both ran, and ended in SIGNOFF PASS for signoff/dabtag.toml and signoff/dabtag_row.toml. The array, slice, strobe and write benches simulate the drawn row's C-only extraction (its parallel fingers merged, see the ledger below); the strobe chain, the clock buffer, the drivers and the reference decoupling are still schematics with their wire estimates, so signoff labels the rows "met on the schematic". The limits are the specification's. Rows not met or not built stand in `signoff/pending` with their reasons. The model row is the model's figure against the drawn row's extraction, and the controller rows come from Icarus and from the routed controller. The datasheet, doc/datasheet.md, gives the pins, timing, tester's procedure and main curves.

| Row | Figure | Limit | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot |
|---|---|---|---|---|---|---|---|
| function_typical, function | wrong match bits, array | 0 | 0 | 0 | 0 | 0 | 0 |
| ml_droop | droop of the matching line where STL starts, mV | at most 60 at ff | -1.6 | 65.9 | -40.2 | 15.4 | 17.9 |
| search_energy | energy of a search with one hit, pJ | at most 25 at tt | 20.3 | 15.8 | 25.0 | 16.2 | 23.7 |
| search_delay (stretch) | CLK to MN of the hit row, ns | at most 2.0 at tt | 1.256 | 1.683 | 1.086 | 1.476 | 1.148 |
| (printed) | VREF at the first search, array, V | | 0.900 | 0.803 | 0.975 | 0.801 | 0.975 |
| (printed) | STN / SL 50% after CLK, array, ns | | 1.107 / 0.290 | 1.424 / 0.431 | 0.978 / 0.244 | 1.262 / 0.349 | 1.025 / 0.273 |
| (printed) | STN / SL in use, trim_slice, ns | | 1.096 / 0.284 | 1.435 / 0.419 | 0.973 / 0.240 | 1.268 / 0.339 | 1.021 / 0.268 |
| (printed) | STN at tT / SL in test, trim_nominal, ns | | 0.836 / 0.285 | 1.141 / 0.421 | 0.726 / 0.241 | 0.978 / 0.340 | 0.777 / 0.270 |
| sa_offset_sigma | offset sigma over 40 samples, mV | at most 20 at tt | 14.04 | | | | |
| ml_differential | worst ML - RL at the strobe in use after trim, 6 samples, mV | at least 90 at ss | | 131.1 (samples 213.4, 214.1, 167.3, 234.6, 217.6, 131.1) | | | |
| (printed) | worst ML - VREF, same searches, mV | | | -12.3 to 94.2 | | | |
| write_margin | write margin, mV | at least 200 at ss | | 554.7 | | | |
| late_strobe_ratio | tL over tN | at least 1.5 | 1.668 | 1.603 | 1.700 | 1.656 | 1.669 |
| trim_flags_shifted_row | shifted row flagged | at least 1 at ss | 1 | 1 | 1 | 1 | 1 |
| trim_flags_no_other_row | other rows flagged | 0 at ss | 0 | 0 | 0 | 0 | 0 |
| trim_search | wrong match bits, row 2 fused late | 0 | 0 | 0 | 0 | 0 | 0 |
| trim_nominal | rows flagged without shift | 0 | 0 | 0 | 0 | 0 | 0 |
| (printed) | FAIL_WORD of trim_slice / trim_nominal | | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| ctrl_bench | failed checks | 0 | 0 | | | | |
| model_agreement | model against the drawn row, RL - ML of a one-bit miss at STN, % | at most 15 at tt | 9.0 (model 412.6 mV, row 378.5 mV) | | | | |
| ctrl_reset | unknown output bits after reset, Icarus | 0 | 0 | | | | |
| ctrl_route | violations after detailed routing, stock flow on sky130hd | 0 | 0 | | | | |
| ctrl_setup_slow, ctrl_hold_slow | worst setup / hold slack at ss_n40C_1v60, 5% derate, ns | at least 0 | 0.401 / 0.280 | | | | |
| ctrl_setup_fast, ctrl_hold_fast | worst setup / hold slack at ff_n40C_1v95, 5% derate, ns | at least 0 | 1.457 / 0.081 | | | | |

In trim_mc no sample had a wrong match bit, a FAIL_WORD bit or a flagged row. Every matching or one-bit-mismatching row then stood at least 131.1 mV from its RL at the strobe in use, above the specification's 90 mV and under the design's 140 mV, which stays listed in `signoff/pending`. Sample 6 reads ML 12.3 mV under VREF at that strobe on its worst row: RL, which the amplifier compares with, has sagged further. These six samples are other draws than those of CI's run on dbcfbe3 (110.6 mV at worst), since merging the row's fingers changed the order of the draws (ledger below).

The droop is read where STL leaves 10% of the supply. On the drawn row the matching line at ff rises by some 57 mV after the clock edge, before STN, through its coupling to the search lines and PREB, and the figure at ff is negative; signoff takes it as met there (design notes, "Droop on the drawn row"). ss reads 65.9 mV, where the specification does not judge the droop.

Five planted faults are patches applied to a copy, each caught by the row it is aimed at:

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| tests/faults/late_stage_copies.patch | 26 stack copies in stage L of the strobe chain in place of 36 | late_strobe_ratio | 1.489 at ss |
| tests/faults/early_normal_strobe.patch | 21 copies in stage N in place of 31, so tN comes 160 ps early at tt | model_agreement | 21.5% (model 204.4 mV, row 168.2 mV) |
| tests/faults/crossed_search_lines.patch | search lines crossed in cell 5 of the drawn row | LVS of row_cells | mismatch |
| tests/faults/kick_capacitor_on_reference.patch | a kick capacitor hung on RL in place of ML | LVS of dabtag_row | mismatch |
| tests/faults/match_select_swapped.patch | MATCH takes MN where SPEED is set and MT elsewhere | ctrl_bench | 1074 failed checks |

The faults check of CI's run on 86bb529 passed all three faults of signoff/dabtag.toml and both of signoff/dabtag_row.toml, and the figures in the last column were read from its runs of the patched copies. A slip in a drawn block's schematic can't move the model's figure, because signoff refuses a drawn row whose extraction differs from its schematic before any bench runs, so the model's fault is in the strobe chain (model/README.md).

![Search with one hit at tt](doc/search_tt.png)

The plot is written by `doc/plot_search.py` from the array run at tt of the same CI run (extracted row).

## Strobe bench

The strobe bench holds the strobe chain and the clock buffer with the loads of sixteen rows: two extracted rows (one nominal, one with the stack of column 0 at +150 mV), fourteen stand-ins for the other rows, and a probe row. Each amplifier decides against its previous answer both ways, and the sampling instant at tT is found by sliding the shifted row's crossing until its STN amplifier flips. These figures come from the strobe runs of the same CI run.

| Figure | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot | Target |
|---|---|---|---|---|---|---|
| tT after CLK, ns | 0.858 | 1.129 | 0.736 | 0.995 | 0.799 | |
| tT over the nominal crossing at the sampling instant | 1.118 | 1.109 | 1.093 | 1.079 | 1.087 | 1.08 to 1.12 |
| sampling instant after tT, ps | 81 | 159 | 70 | 134 | 62 | |
| margin of the +150 mV row before its crossing at tT, mV | 69 | 135 | 79 | 180 | 80 | at least 42 at ss (three offset sigmas) |
| kick left in ML - RL at the decision, mV | 5.8 | -6.5 | 7.8 | -3.7 | 7.8 | at most 10 |
| VREF from idle at the strobes, mV | 3.6 | 2.8 | 2.8 | 2.5 | 3.3 | at most 10 |
| RL - VREF when the evaluate phase starts, mV | 4.0 | 2.9 | 4.9 | 2.4 | 3.9 | at most 5 |
| C_RL over C_ML near VREF | 1.003 | 0.849 | 0.992 | 0.894 | 0.980 | 0.9 to 1.1 |
| STN / STL pulse, ps | 382 / 434 | 529 / 624 | 315 / 359 | 493 / 569 | 345 / 402 | |
| slowest decision, ps | 294 | 516 | 213 | 474 | 231 | inside its pulse |
| late strobe decisions after their pulse | 0 | 0 | 0 | 0 | 0 | 0 |

tT misses the plan's window by 0.1% at nslow_pfast_cold, and C_RL over C_ML misses it at ss and nslow_pfast_cold; both are listed in `signoff/pending` with their reasons (design notes, "Strobe chain on the drawn row").

## Layout

`layout/draw_row.py` draws the row's blocks with gdstk on the kit's layers up to met4, and `make layout` writes them under build/gds. cam10t is 4.0 x 4.825 um and ml_precharge 2.0 x 4.825 um. The search and bit lines run vertically on met2, and ML, WL and the supplies horizontally on met1. The supply rails are centred on the cells' edges, so rows stack with every other one mirrored.

The whole row is 118.0 um long: the precharge, the 16 cells, the two sense amplifiers (19.0 um each) and the reference line (13.6 um) at the far end. The STN amplifier is mirrored, so the two input pairs meet in the middle, and ML and RL run side by side through both amplifiers with a VSS track between them over the latches. Each input pair is drawn as four fingers per device, A A B B B B A A, between dummies. STN, STL, VREF and PREB are vertical met2 columns, shared by the rows of the array.

The two kick capacitors of each amplifier (XCCI and XCCR, MIM on met3, capm and met4) sit over its input pair on one met3 plate, which is STB. Unrelated met3 must keep 1.34 um from a MIM, so IN is brought up to met4 at the pair's outer edge and REF over the latch, and each reaches its top plate on a met4 strap. The reference line starts with its load devices on one strip of 1.2 um fingers (seven on data fingers over seven off search fingers, then four off data fingers on RL), followed by the transmission gate in two fingers a device, its two inverters on one strip and the 0.5 um dummy.

`signoff run signoff/dabtag_row.toml -j 2` checks the drawn blocks in about 40 s: DRC in Magic and KLayout, LVS in netgen, a capacitance-only extraction, two benches on the extracted cell part and one on the whole extracted row. In CI's run on a clean clone of revision 7b6d417 it found no DRC error and matched every listed cell:

| Cell | Compared with | Devices |
|---|---|---|
| cam10t, ml_precharge | cells/cam10t.sp, cells/ml_precharge.sp | 10, 1 |
| ref_line | cells/ref_line.sp | 10 |
| sense_amp | cells/sense_amp.sp | 21 |
| sense_amp_pair, sense_amp_latch, sense_amp_sr | references of the amplifier's parts under tests/cases | 3, 8, 8 |
| row_cells | the precharge and 16 cells | 161 |
| row_stack | three rows, the middle one mirrored | 483 |
| row_amps | the cells and both amplifiers | 203 |
| dabtag_row | cells/dabtag_row.sp less its wire capacitors, which the extraction carries (tests/cases/dabtag_row.sp) | 213 |

PREB is drawn as two columns, one at the precharge and one at the reference line, and the array joins them above the rows. Two planted layout faults are caught by LVS: crossed search lines in cell 5 (row_cells) and a kick capacitor hung on RL in place of ML (dabtag_row).

The row_search bench runs two searches on the whole extracted row, one with the stored word and one with bit 0 flipped, with 5 ns of precharge before each. The strobes are driven by the bench 0.9 ns (STN) and 1.5 ns (STL) after the search lines rise, as pulses of 0.45 and 0.62 ns, the widths that the strobe chain gives at ss. These figures come from the same CI run (build/signoff/dabtag_row/spec/values.csv), on the extracted layout. The specification sets no limit on the row alone with strobes driven, so the row_search figures are printed only.

| Figure | tt | ss | ff | nslow_pfast_cold | nfast_pslow_hot | Limit |
|---|---|---|---|---|---|---|
| write margin (write_row), mV | | 554.5 | | | | at least 200 at ss |
| ML capacitance near VREF, matching word (ml_load), fF | 46.3 | 44.6 | 45.7 | 43.9 | 44.9 | printed |
| ML capacitance from VDD to VREF (ml_load), fF | 30.5 | 29.1 | 31.5 | 28.5 | 31.6 | printed |
| ML - RL at STN, matching word (row_search), mV | 952 | 832 | 1047 | 832 | 1048 | printed |
| RL - ML at STN, one bit mismatching (row_search), mV | 496 | 241 | 631 | 250 | 588 | printed |
| RL - ML at STL, one bit mismatching (row_search), mV | 814 | 633 | 890 | 647 | 862 | printed |
| droop of the matching ML at STL (row_search), mV | -6.0 | -7.8 | -17.8 | -35.8 | 32.9 | printed |
| RL below VREF between the strobes, one bit mismatching (row_search), mV | 126.4 | 135.3 | 146.7 | 131.6 | 162.8 | printed |
| wrong answers of MN and MT over both searches (row_search) | 0 | 0 | 0 | 0 | 0 | printed |
| shortest STL pulse that reads a one-bit miss after STN's miss decision (late_pulse), ps | 135 | 322 | 93 | 307 | 93 | printed; the chain gives 434 to 624 |

The normal amplifier's decision on a miss leaves RL some 126 to 163 mV below VREF, because its REF device keeps a channel filled from the floating RL. With the 0.45 ns STL pulse of an earlier chain the late amplifier then kept the match answer of the first search at ss and nslow_pfast_cold on the schematic (design notes, "Late strobe lengthened"). On the extracted row the late_pulse bench bisects the shortest STL pulse that still reads the miss, with 20 ps edges: 135 to 322 ps, against the chain's 434 to 624 ps, so at least 46% of the pulse is to spare (nslow_pfast_cold) against the plan's 25%.

![The drawn row](doc/row_layout.png)

The plot is written by `doc/plot_layout.py` from the GDS under build/gds.

The drawing is split one block a file as cells/ is: layout/rules.py holds the layers, grid, design rules and gdstk helpers, and layout/cam10t.py, ml_precharge.py, sense_amp.py, ref_line.py and row_footer.py each draw one block, which layout/rows.py places into the rows. layout/draw_row.py writes them all. The split left every GDS drawn before it with the same shapes, compared polygon by polygon. The bank's row, dabtag_row32, is the same row with cam10t_shared in place of cam10t and the footer after cell 15, 2.84 um wide. cam10t_shared carries a met1 VSR rail between ML and WL and one contact from each stack source onto it; its storage ground has a column of its own to the tap. The footer is four fingers of 2.4/0.18 with FOOT as a met2 column through the rows, like STN and STL. signoff/dabtag_row.toml checks cam10t_shared, row_footer and dabtag_row32 as the other cells, and its extraction (ML 31.5 fF, VSR 22.9 fF, FOOT 1.3 fF of wire) replaces the row in the bank's benches.

![The bank's row](doc/row32_layout.png)

## The 32-row bank

The bank is the macro at the size of the reference paper's tag array: 32 rows of 16 cells with one column of drivers, one strobe chain, one clock buffer and one VREF, and the paper's proposal against match failures (Bennaser and Moritz, section V), an NMOS in each cell's leakage path shared by the cells of a row. Each cell is cam10t with its two search devices returned to the row node VSR (cam10t_shared), and one footer per row (row_footer, 9.6/0.18) joins VSR to VSS with its gate on FOOT = PHI and SE. The controller is the same RTL with ROWS = 32; test mode still takes 37 cycles.

| Block | File | What changes from the 16-row macro |
|---|---|---|
| cam10t_shared | cells/cam10t_shared.sp | the search devices' sources on VSR; drawn with a VSR rail and one contact on each stack source |
| row_footer | cells/row_footer.sp | new, 9.6/0.18 in four fingers at the end of the cells |
| dabtag_row32 | cells/dabtag_row32.sp (cells/levels.py) | the row on cam10t_shared with its footer, drawn and extracted |
| clock_buffer32 | cells/clock_buffer32.sp | PREB for 32 rows, PHI for 64 driver inputs, and FOOT from a gate of its own on CLK, done_b and SE with a 64/128 inverter, so that its 0.8 pF stays off PHI; FOOTS, the same gate without SE, for the strobe chain's footer copies |
| strobe_gen32 | cells/strobe_gen32.sp | every stage and pulse-width stack returns through a copy of the footer; the stages start from PHI; stage T carries 6 cells; strobe drivers for 32 rows |
| sl_driver32, write_driver32 | cells/sl_driver32.sp, cells/write_driver32.sp | output stages twice as wide for 32 rows |
| dabtag_bank32, dabtag_bank32_slice | cells/levels.py | the bank, and four of its rows with the other 28 as lumped loads on SL, SLB, BL, BLB, PREB, FOOT, STN, STL and VREF |

signoff/dabtag_bank32.toml judges the bank at ss and ff in CI, on the drawn row's extraction, with rows of its own (none are locked). The figures below are from `signoff run signoff/dabtag_bank32.toml -j 3` on the working tree of 25 December 2026 whose circuits are those of this revision; CI's run gives the same figures. The chain, the clock buffer and the drivers are schematics, so signoff labels the rows "schematic". `make bank` runs the slice and the strobe bench at the five corners and records them in doc/bank.md.

| Row | Figure | Limit | ss | ff |
|---|---|---|---|---|
| bank_search | wrong match bits, slice with row 2 fused by test mode | 0 | 0 | 0 |
| bank_flags_shifted_row, bank_flags_no_other_row | +150 mV row flagged, other rows flagged | 1, 0 at ss | 1, 0 | |
| bank_differential | least ML - RL at the strobe in use after trim, slice, mV | at least 90 at ss | 422.6 | |
| bank_search_line | search lines' 50% after CLK's, ns (16-row macro at ss: 0.431 array, 0.419 trim_slice) | at most 0.45 at ss | 0.425 | |
| bank_footer_first | FOOT at 90% ahead of the search lines at 10%, ps (FOOT's 50% at 0.175 ns at ss) | at least 0 | 90.0 | 16.9 |
| bank_tt_window | tT over the nominal crossing at the sampling instant | 1.08 to 1.12 | **1.180, missed** | **1.072, missed** |
| bank_late_strobe_ratio | tL over tN | at least 1.5 | 1.585 | 1.662 |
| bank_strobe_flags_* , bank_strobe_search | strobe bench: +150 mV row flagged, others flagged, wrong bits | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 |
| footer_standby_leakage | ML's standby leakage without the footer over with it | at least 5 at ff | | **3.03, missed** (373.8 / 123.3 pA) |
| footer_droop | matching ML's droop at STL with the footer, mV | at most 60 at ff | | 31.9 (24.7 with VSR on VSS) |
| footer_crossing | one-bit-miss crossing with the footer over with VSR on VSS | at most 1.05 at ss | 1.049 | |
| (printed) | leakage part of that droop with / without the footer, mV | | 0.09 / 0.11 | 0.13 / 0.16 |
| (printed) | VSR at its highest: 16-bit miss (footer bench) / slice over the run, mV | | 133.9 / 615.0 | 219.1 / 804.9 |

In `make bank` (doc/bank.md) the slice reads no wrong bit at any of the five corners, but away from ss its test mode flags all three nominal rows as well as the +150 mV row, because tT comes at only 1.04 to 1.09 of the crossing there (design notes, "Bank: nominal rows flagged away from ss"). The two missed rows and these flags stand in `signoff/pending` with the attempts made (design notes, "Bank: tT over the crossing at the five corners" and "Bank: footer's standby saving"). The reference paper suggests that the shared transistor also lowers the droop in evaluate. On the drawn row it does not: the droop at STL is coupling and the amplifiers' kick, its leakage part is a tenth of a millivolt with or without the footer, and the footer adds some 7 mV at ff because VSR rises while a row discharges. The footer lowers the match line's leakage in standby, with CLK low, by 3.0 times at ff; with the clock running it is on in every search and saves nothing.

## Set-up and test

```
python3 -m pip install -r requirements.txt
make check
```

`make check` builds the co-simulation images and the replay images of the controller and the drawn row's GDS from source, runs the project's own tests (pytest), and then runs `signoff run` whole on each configuration under signoff/: signoff/dabtag.toml, every bench at every corner of the specification, with the drawn row's extraction wherever a bench holds the row, signoff/dabtag_bank32.toml, the 32-row bank's slice, strobe bench and footer bench at ss and ff, and signoff/dabtag_row.toml, the drawn rows' DRC, LVS, extraction and their own benches. It needs ngspice 45, Icarus Verilog, Magic, netgen, KLayout and the SKY130 PDK under `PDK_ROOT`, and the sign-off command `signoff`, which the project uses as its sign-off tool and does not contain. The last line that `signoff` prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints at the end. CI runs `.ci/run`, which installs what it uses and calls `make check`.

While designing, one bench runs at one corner with `signoff sim signoff/dabtag.toml BENCH --corner tt`.

`make bank` runs the bank's slice and strobe bench at the five corners and the whole 32-row bank at tt, outside CI, and records them in doc/bank.md.

`make demo` runs the macro's main job in about half a minute at tt: one row searched with its own word and with a one-bit miss, nominal and with its stacks at +150 mV, through the strobe chain and clock buffer, and writes build/demo/match_lines_tt.png, ML against RL with tT, tN and tL marked. `make datasheet-curves`, `make supply-sweep` and `make model-rates` make the datasheet's curves, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the upper levels dabtag_row, dabtag_slice, dabtag_array and the bank's dabtag_row32, dabtag_bank32 and dabtag_bank32_slice written by cells/levels.py |
| rtl/ | the controller dabtag_ctrl.sv, its self-checking bench around a timed array model in rtl/bench/, and its reset test in rtl/bench/reset/ |
| flow/ | the controller through the stock OpenROAD flow on sky130hd (flow/run.sh), its constraints and the timing at the slow and fast corners |
| model/ | the Python model of the match lines, its bench (block simulations and the fit) and its predicted rates (model/README.md) |
| demo/ | `make demo` and the datasheet's match-line curves |
| benches/ | ngspice decks (array and trim decks written by decks.py), the controller's co-simulation and replay tops (benches/cosim/), bench programs, the replay script replay.py, the measurement script searches.py and the ledger script run_times.py |
| tables/ | gm/ID and delay tables of nfet_01v8 and pfet_01v8, written by tables/generate.py (`make tables`) |
| signoff/ | the sign-off configurations, a copy of the specification's limits, and the list of open items |
| crossings/ | the configuration of the crossings run (`make crossings`, outside CI) and its recorder |
| layout/ | the gdstk scripts that draw the rows' blocks, one a file, the script that merges the extraction's parallel fingers, and the decks of the row's configuration |
| bank/ | `make bank`, its configuration and the recorder of doc/bank.md |
| tests/ | tests of the project's own scripts, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the design notes, the crossings and skew-trim records, and the scripts of their plots |

## Sign-off ledger

Each bench run is one ngspice process on one thread. The table is `make times` from CI's run on a clean clone of revision 86bb529 on 8 cores, which ran 6 simulations at a time (the Makefile takes the number from the cores and the free memory, with RUN_MB = 3700 MiB for a whole-array run). CPU-minutes are ngspice's own count of analysis time; sa_offset and write_margin print none, and the command benches (model, ctrl_bench, ctrl_reset, ctrl_flow) run decks or tools of their own, so their wall time stands in. ctrl_flow runs the flow on two threads. A transistor instance with m= counts once: the slices' twelve load rows are one row of devices with m=12, and each extracted row has 211 instances for Magic's 250 transistors.

| Bench | Transistor instances | Clock edges | Time points a cycle | CPU-minutes a run (longest) | Runs | Peak memory, GB | CPU-minutes in all | Plan's ledger |
|---|---|---|---|---|---|---|---|---|
| array | 4618 | 37 | 607 | 36.7 | 5 | 3.60 | 178.3 | 150 |
| trim_mc | 4618 | 76 | 226 | 34.0 | 6 | 3.51 | 202.2 | 120 |
| trim_slice | 2031 | 47 | 242 | 8.3 | 5 | 1.55 | 37.4 | 60 with trim_nominal |
| trim_nominal | 2031 | 40 | 241 | 6.7 | 5 | 1.55 | 31.3 | |
| strobe | 1553 | | | 1.7 | 5 | 1.21 | 4.9 | 10 |
| sa_offset | 45 | | | 0.3 (wall) | 40 | | 9.6 | 30 with the rest |
| write_margin | 595 | | | 0.2 (wall) | 1 | | 0.2 | |
| model | | | | 0.9 (wall) | 1 | | 0.9 | |
| ctrl_flow | | | | 2.4 (wall) | 1 | | 2.4 | |
| ctrl_bench, ctrl_reset | | | | 0.0 (wall) | 1 each | | 0.0 | |
| In all | | | | | | | 467.1 | 400 |

The 32-row bank's configuration runs after these: `make times` prints its own table, which in `signoff run signoff/dabtag_bank32.toml` on the working tree of 25 December 2026 came to 25.8 CPU-minutes (bank_slice 20.9, bank_strobe 4.6, footer 0.3), against the plan's 12, and about 11 minutes of wall time, the slice at ss.

The faults check reruns the strobe bench at the five corners, the model bench at tt and the controller's bench, which took 176 s of wall time; `make times` does not count those runs.

CI took 5193 s (86.6 minutes) in all: within CI's 120 minutes and the 100 minutes that design review R27 allows, but over the ledger's 75 minutes, and the benches took 467.1 CPU-minutes against its 400. The ledger stays listed as unmet in `signoff/pending`. CI's run on revision 7b6d417 had taken 5448 s and 497.9 CPU-minutes with the same circuits. Its whole-array runs took 36.5 to 39.3 CPU-minutes each against 33.1 to 36.7 here, for the same figures, so the machine's speed varies between runs. CI's run on revision dbcfbe3, the first with the extracted row, had taken 7717 s and 559.1 CPU-minutes, and the one on a2b783d, on the schematic row, 4594 s and 412.7.

On the extraction as Magic writes it a whole-array run held 4.07 GB, so only five fitted at once and the eleven whole-array runs took three waves. Magic writes each finger of the reference line's devices, the amplifiers' input pairs, tails, output PMOS and dummies as a transistor of its own; layout/merge_fingers.py merges the fingers of each device into one kit instance with m = mult = N (design notes, "CI over its time on the extracted row"). The merged netlist is the same circuit, and signoff matches it with the row's schematic before any bench runs. A whole-array run now holds 3.60 GB and runs about 9% faster, six fit at once, and the whole-array runs take two waves: the five array runs with the offset samples and the first trim_mc sample, then the other five samples, with the slices beside them and after. Three more levers were measured on a cut array run and not taken: moving the smallest coupling capacitors to ground (6%, but it changes the drawn coupling), a largest step of 0.5 ns (no gain) and leaving MN and MT unbridged (no gain). Gating the strobes off in write cycles was estimated at a tenth of the array's time and is not built.

The trim_mc samples are new draws. With a fixed seed each device takes the next draw in the deck's order, and the merged row has fewer instances, so the macro's devices took other values than in the earlier runs. Their worst differential is 131.1 mV, against 110.6 mV for the draws of dbcfbe3 and 131.7 mV for those of a2b783d.

signoff starts runs in the order of the specification's rows. The five array runs therefore go first with the forty offset samples beside them, then the six trim_mc samples, and the slices last. A 2-core machine cannot run this sign-off within CI's 120 minutes. The design notes ("Sign-off run time", "Sign-off time: levers on the second circuit" and "CI over its time on the extracted row") give each lever that was measured and why it was or was not taken.
