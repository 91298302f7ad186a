# Match-line model

The model follows one row's match line through a search. A one-bit miss discharges the line through one conducting stack, and a matching line only through leakage:

C_ML(V) dV/dt = -(I_stack(V, Vt_data, Vt_search) + I_leak(V)),  V(0) = VDD.

Time runs from the 50% point of the search line, and the line's measured rise enters the stack current as a threshold shift of the search device (its gate below VDD acts as a higher Vt). The sense amplifier reads a match when ML - RL exceeds its trip point plus its own offset at its sampling instant, which comes some tens of picoseconds after its strobe's edge, with RL held at VREF = VDD / 2, because the reference line floats at VREF through evaluate and takes the same kick as ML.

Every parameter comes from block simulations at the corner that is judged, which `model/bench.py` runs through ngspice with signoff's header and netlist. Nothing electrical is typed into the model.

| Parameter | Block simulation | Deck |
|---|---|---|
| I_stack(V, shift of the data device, shift of the search device) | DC sweep of ML through one mismatching cam10t, over a grid of threshold shifts on its two stack devices | decks/stack.sp |
| I_leak(V) | the same sweep through 16 matching cam10t and an off ml_precharge | decks/stack.sp |
| C_ML(V), C_RL near VREF | constant current drawn from ML and RL of the drawn row's extraction with a matching word | decks/capacitance.sp |
| tT, tN, tL and the search line's rise | the drawn row's extraction searched through clock_buffer, strobe_gen and sl_driver, with the other fifteen rows as gate loads | decks/row.sp |
| trip point, offset sigma | sense_amp between two reference-line builds, bisected on its input step, then again with each input-pair and latch device shifted by 20 mV; the sigma sums each slope times the kit's Vt sigma of that device | decks/trip.sp |
| sampling lag | the same amplifier strobed with the rise that STN has in the row, its input falling through RL at about 1 V/ns, bisected on the start of the fall until the decision flips | decks/trip.sp |
| Vt sigma of the stack devices | the kit's Pelgrom coefficients and geometry factors in its model cards, for W and L as netlisted in cam10t | kit.py |

The fitted parameters are written to parameters.json in the run's folder, and the model reads them back from that file alone (matchline.py), so a missing or garbled file stops the bench.

## Agreement with the drawn row

The bench compares the model with the transistors on RL - ML of a one-bit miss at the 50% point of STN, in the same run of decks/row.sp that gives the strobe times. signoff holds diff_error_pct to the specification's row model_agreement (at most 15% at tt). The model's line crosses VREF within about 10 ps of the row's, but its differential at STN is larger than the row's, because the model leaves out the amplifiers' kick on the two lines, which has begun by the 50% point of STN, and what ML's fall couples into RL. The offset sigma leaves out the mismatch of the transmission gates and kick capacitors, so it reads below the sa_offset bench's figure.

A slip in the schematic of a drawn block, such as a stack device of cam10t at the wrong length, would move the model's stack current and leave the extracted row as it is, but signoff compares the drawn row's extraction with its schematic before any bench runs and refuses such a run, so the model's figure never moves under it. The planted fault of the model is therefore in the strobe chain, which is simulated as a schematic in the model and in the row alike (tests/faults/early_normal_strobe.patch): the normal stage with 21 copies in place of 31 brings tN some 160 ps early at tt, the model's differential at tN falls from 412.6 to 204.4 mV with the row's (378.5 to 168.2 mV), and the error rises from 9.0 to 21.5%, because what the model leaves out is a larger share of the smaller differential (`signoff sim signoff/dabtag.toml model --corner tt` on a patched copy of the working tree at revision 9d4af5d, and the faults check of CI on a clean clone of revision 86bb529). A model that took in the amplifiers' kick would agree better there and might no longer catch this slip.

## Rates against supply

`make model-rates` runs the model bench at the five corners over 1.60 to 1.95 V, and at 1.60 V, -40 C with each corner's process, where the datasheet takes the speed word. `model/rates.py` then draws the thresholds of 4096 rows (32 stacks of two devices each) and the offsets of their two amplifiers with a fixed seed, and writes model/rates.csv. A row is flagged in test when its normal amplifier reads a one-bit miss as a match at tT while its late amplifier reads it right at tL, or misreads the matching word the same way. In use, a flagged row is read at tL and the others at tN. `model/plot_rates.py` draws doc/model_rates.png from the record.

## Results

These figures come from the model, with block simulations on the schematics and the drawn row's extraction. The agreement at tt is from `signoff sim signoff/dabtag.toml model --corner tt` on the working tree of revision caadb93 (2026-12-25), and the rest from `make model-rates` on the same tree, recorded in model/rates.csv.

| Corner | Model, RL - ML at STN, 1.80 V or the corner's supply, mV | Drawn row, mV | Error, % |
|---|---|---|---|
| tt, 1.80 V | 412.6 | 378.5 | 9.0 |
| ss, 1.60 V | 293.9 | 280.6 | 4.7 |
| ff, 1.95 V | 498.7 | 448.8 | 11.1 |
| nslow_pfast_cold, 1.60 V | 251.4 | 243.2 | 3.4 |
| nfast_pslow_hot, 1.95 V | 467.7 | 416.3 | 12.4 |

Over the whole grid the error runs from 3.4% to 14.1% (ff at 1.60 V, 105 C). With the speed word taken at 1.60 V, -40 C, the model flags 65.7% of the rows at nslow_pfast_cold, 2.9% at ss, 0.05% at tt and none at ff and nfast_pslow_hot, and no row of the 4096 reads a wrong match in use at any point of the grid (at most 0.07% a row at 95% confidence). At nslow_pfast_cold, trim_mc on the extracted row flagged 2 and 14 of 16 rows in two samples (make skew-trim on the circuits of revision 7c65971, design review R28), against 10.5 of 16 predicted. At nfast_pslow_hot, tested at the corner itself as trim_mc tests it, the model flags none, while trim_mc flagged 1 and 5, so the model misses part of what moves the test at that corner.

![Slow-row and search-failure rates](../doc/model_rates.png)

The plot is written by `model/plot_rates.py` from model/rates.csv.
