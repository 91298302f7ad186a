Design review
=============

The plan was worked through concrete cases at the worst corner before any circuit was drawn. Each finding
below gives the failing case, its severity, the fix that the design now carries, and the bench or run that
covers it. A bench named here is one of the benches of the sign-off configurations ``signoff/dabtag.toml`` and, for
the 32-row bank, ``signoff/dabtag_bank32.toml``.
Where the covering run has not been built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.60 V, -40 C a nominal match line crossed VREF at 0.90 ns and a stack 150 mV slower at
       1.05 to 1.16 ns, while the test strobe tT came at 1.15 ns. The slow row read mismatch at both strobes
       and was never flagged. The guard band had been sized on the nominal slope.
     - Breaks trim_flags_shifted_row, and leaves ml_differential with no margin
     - VREF at 0.5 x VDD, which widens the window to about 7% each side. tT at 1.10 x the nominal crossing
       at ss. Guard band of (90 mV + 2.5 x 20 mV) over the slope of the slowest row that still passes.
       tL at 1.65 x tN.
     - trim_slice at ss, trim_mc, and the strobe bench, which prints tT over the nominal crossing at every
       corner
   * - R2
     - The input device on ML draws 3 to 8 fC when STN fires, 80 to 180 mV of droop on a floating matching
       line of about 40 fF, still there at STL. VREF took 16 such kicks on 2 pF.
     - Breaks ml_droop, and misses the VREF budget
     - Strobes are pulses, so the STN amplifier returns to reset and gives its channel charge back before
       STL, while the SR latch holds its answer. At least 4 pF of MIM on VREF.
     - array at ff (droop_mv, taken at the 50% point of STL)
   * - R3
     - The kit's sf card makes nfet_01v8 faster and pfet_01v8 slower, and fs the reverse. The hardest write
       and precharge were simulated at the easy skew.
     - Hides the hardest write and precharge
     - Skew corners named by what they do: nslow_pfast_cold (fs card, 1.60 V, -40 C) and nfast_pslow_hot
       (sf card, 1.95 V, 105 C). Write sized at nslow_pfast_cold, precharge at the sf card.
     - function and trim rows at both skew corners, write_margin run at nslow_pfast_cold
   * - R4
     - About 3,900 transistors with three body nodes each, and a 66-cycle test, made CI run 40 to 160
       minutes.
     - Breaks the CI time
     - Test mode writes every row in one cycle (block write), 37 cycles in all. The searches in use reuse the
       test pattern. trim_mc has 6 samples.
     - The run times printed by CI and kept in the README
   * - R5
     - The controller launched on the falling edge and sampled MN and MT on the next rising edge, which
       starts the search, so it read the previous cycle.
     - Breaks function
     - MN and MT are sampled on the falling edge that ends the evaluate phase. The behavioural array model
       of the controller bench updates MN and MT only after the strobe delays.
     - ctrl_bench, array
   * - R6
     - D and WSEL moved at the falling edge while WL was still high, so at ff one row could take the next
       row's data.
     - Breaks function
     - The evaluate phase ends by itself. A delayed copy of STL drops WL, SL and the write drive at least
       2 ns before CLK falls.
     - array, which fails its run if any WL is above 0.1 V when CLK falls, at every corner
   * - R7
     - Test mode wrote P over the power-up state and then ~P, so a cell that can't be written toward P was
       caught only when it powered up holding ~P.
     - Breaks the FAIL_WORD claim
     - Test mode writes ~P into every row before P.
     - ctrl_bench, with a cell of the array model that fails to write in one direction
   * - R8
     - Starved stages switched at a fixed PMOS trip of about 0.8 V at any supply, so tT fell 9 to 13%
       against the match line at ff and every row was flagged.
     - Breaks trim_nominal
     - Each stage discharges a kit capacitor through a replica of the cell's stack and is detected near
       VDD/2 by a balanced inverter, as the sense amplifier detects ML.
     - trim_nominal at every corner, and the strobe bench
   * - R9
     - A minimum stack device has a Vt sigma of about 55 mV, so the worst of 4,096 stacks is as slow as the
       +150 mV row.
     - Degrades the margin of ml_differential
     - Stack devices of 0.6/0.18 um, about 29 mV of sigma. Rows that are still slow are flagged and must
       meet 90 mV at tL.
     - trim_mc; the model's slow-row rate is not built yet

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms are read at a review, block by block, bench by bench and
in the logic, with two strobe-bench runs at ss, the controller's bench with planted bugs in scratch copies, and
the sign-off run times. The revised plan was then read once more for faults that the revisions bring or leave
(R20 to R23). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Strobe bench at ss, row at +150 mV, test search: the tail, reset to VDD, fell below 0.2 V some 40 ps
       after tT, while the input pair pulled ML a further 99 to 136 mV down, so the input changed sign before
       the latch set and the row was not flagged.
     - Breaks trim_flags_shifted_row
     - The tail has no reset device of its own. Each row compares ML with its own reference line RL, built
       like ML, so the kick lands on both inputs. Two equal MIM capacitors from the strobe to IN and REF give
       back the charge that the falling tail takes from the floating lines.
     - trim_slice at ss; the strobe bench prints the kick left in ML - RL (at most 2.2 mV) and the decision
       time
   * - R11
     - An unfinished decision left the previous answer in the SR latch. At nslow_pfast_cold the first test
       search follows a block write that left MN at match, so stalled decisions read match and every row was
       flagged; the benches put each test search after misses, which hid the stall.
     - Breaks trim_nominal at nslow_pfast_cold
     - Decisions complete inside their pulse at every corner (slowest 333 ps in a 458 ps pulse at ss).
     - The strobe bench decides a miss after latches that hold a match and a hit after a miss, at every
       corner; trim_nominal at every corner
   * - R12
     - strobe_gen copied the first amplifier's 3/0.3 input over an off 2/0.15 tail, not the present 8/0.15
       pair, and its ratioed detector tripped at a level set by the N to P ratio, so tT lay at 0.91 to 0.97 of
       the crossing and leaned on the kick.
     - Breaks trim_nominal, narrows the window
     - strobe_gen is hand-written around one stage subcircuit, with copies of the present input devices and a
       detector whose trip follows the NMOS; stage N starts beside stage T.
     - The strobe bench: tT over the crossing at the sampling instant, 1.049 to 1.110 at the five corners
   * - R13
     - VREF dipped 19.5 to 25 mV at each strobe against a 10 mV budget, and the strobe bench tied fifteen
       rows' inputs to VDD, which hid the dip in test mode. sa_offset drove its input through 1 kOhm and read a
       trip point 29 to 87 mV above VREF that a floating ML does not have.
     - Misses the VREF budget
     - The reference lines take the kick off VREF. The strobe bench carries sixteen rows' reference lines and
       amplifiers; sa_offset puts both inputs on floating lines charged through transmission gates.
     - The strobe bench prints the VREF dip (at most 3.7 mV) and RL against VREF; sa_offset
   * - R14
     - A matching search in test mode with MN = 0 and MT = 1 set neither word, so in use the row missed its
       own tag.
     - Breaks function in use after test
     - The matching search sets SPEED_WORD where MN and MT differ.
     - ctrl_bench, with a row whose normal amplifier misreads its own pattern; the planted bug
       matching_search_no_speed raises its count
   * - R15
     - The array bench started every cell from a random state, so 118 of 256 cells held their tag already, and
       one search hit: 19 of 256 stored bits were read back.
     - Hides write failures from function
     - Every cell starts from the complement of its first tag. Sixteen tags chained one bit apart, a search of
       every row's own tag (a one-bit miss of each neighbour in both polarities, in 15 columns), and the
       sixteenth column searched in both polarities after one row is rewritten.
     - array at every corner
   * - R16
     - The trim figures passed when test mode never ran, and FAIL_WORD and trim_mc's wrong match bits were
       printed and judged by nothing.
     - A trim row can pass vacuously
     - A trim figure counts only from a run in which TEST rose, TEST_DONE is high, no FAIL_WORD bit is set and
       the waveforms reach the stop time; trim_mc's differential only where every match bit is right.
     - tests/test_searches.py, a case for each missing part
   * - R17
     - The slices loaded STN, STL, PREB, SL and VREF with four rows, so their edges came early inside a window
       of a few per cent.
     - Trim evidence at four corners optimistic
     - The slices carry the other twelve rows as loads: their reference lines and amplifiers, search-device
       gates, access-device drains, precharge gates and the sixteen-row wire.
     - trim_slice and trim_nominal print the STN and SL delays beside the array's
   * - R18
     - ctrl_bench passed with the speed flag taken from one search of 32 or from the first half, with
       FAIL_WORD's single-bit path removed, with READY stuck high, or with a request taken during test.
     - The logic's bench can't fail on these bugs
     - The bench's array model is slow per row, bit and stored value, has dead stacks and rows too slow for
       tL, and a search is queued behind the test.
     - ctrl_bench; tests/test_ctrl_bugs.py applies each bug to a scratch copy and requires failures
   * - R19
     - The whole sign-off took about 550 CPU-minutes, 110 minutes of CI's 120 on eight cores.
     - CI cannot take the extraction, the faults or a smaller machine
     - The trim benches run in two passes through the controller's own RTL, with a largest time step of
       0.5 ns; the job count follows the cores and the free memory, and the longest benches start first.
     - The run-time table that CI prints (make times), kept in the README
   * - R20
     - The slice and trim decks started with uic and VREF uncharged, so VREF was 70 to 130 mV low at the first
       test search; in trim_mc at ss FAIL_WORD was ffff in all six samples while worst_diff_mv met its limit.
     - Breaks trim_nominal, trim_flags_no_other_row and every trim_mc sample
     - Every bench that starts with uic starts VREF and every RL at 0.5 x VDD and prints VREF at its first
       search.
     - vref_first_search_v in array, trim_mc, trim_slice and trim_nominal
   * - R21
     - A reference line of junctions, gates and wire alone is about 0.7 of C_ML near VREF at ff; built from
       full cell stacks it would leak like ML and pull VREF down.
     - Breaks the kick budget and trim_nominal at ff
     - RL is built from lumped on data devices over off search devices whose far side returns to their inner
       node, so it does not leak.
     - The strobe bench prints C_RL over C_ML near VREF (0.947 to 1.052)
   * - R22
     - The trim window was judged at the STN edge, but the decision comes 26 ps or more later, with a lag that
       follows the input pair's current.
     - Can use up the tT window at either end
     - tT is judged at the amplifier's real sampling instant, found by sliding a row's crossing until MN
       flips.
     - The strobe bench at every corner
   * - R23
     - The benches asked for came to about 630 CPU-minutes against a first ledger of 240.
     - CI over its 120 minutes
     - Two-pass trim benches, chained tags in the array, one block write in trim_mc, a strobe bench of at most
       two CPU-minutes, and a ledger of 400 CPU-minutes and 75 minutes on eight cores.
     - The run-time table that CI prints, kept in the README
   * - R24
     - The drawn row carries far more wire than the schematic estimated: 27.8 fF on ML and 16.8 fF on RL in
       its extraction against 11 fF each, and the strobe chain's copies, sized on the estimate, fired about a
       third early against the drawn line.
     - Breaks trim_nominal and every row judged on the extraction
     - The row's schematic carries the extracted wire net by net (held to the extraction by a test); every
       array, slice, strobe and write bench simulates the extraction; each copy in the chain carries its
       share of the drawn line's wire.
     - The strobe bench and the slices on the extracted row at every corner, printing tT over the crossing,
       C_RL over C_ML and the kick left in ML - RL
   * - R25
     - After a one-bit miss the normal amplifier leaves RL some 135 mV below VREF, and the late amplifier's
       miss decision then needs most of STL's pulse at ss and nslow_pfast_cold.
     - Can break function at nslow_pfast_cold under mismatch
     - At least 25% of the pulse to spare at every corner on the extracted row
     - late_pulse on the extracted row, the shortest STL pulse that still resolves a miss after an STN miss,
       at every corner, set beside the chain's pulse
   * - R26
     - At the fs card, 1.60 V and 105 C, test mode flagged every row of a slice while use read no wrong bit;
       tT comes before the nominal crossing there.
     - Costs speed, not function, unless the test temperature is fixed
     - The datasheet fixes the test at -40 C and says what a hot test does
     - Crossings run with trim_slice and trim_nominal at that crossing on the extracted row, recorded in
       doc/crossings.md
   * - R27
     - A whole-array run holds about 4.1 GB on the extracted row, so five instead of six fit in memory.
     - CI over its limit once the extraction is in
     - The whole-array runs measured on the extraction first, the job count from the free memory, and CI
       kept within 100 minutes on 8 cores by measured levers
     - The ledger table from CI's own run, kept in the README
   * - R28
     - Under mismatch, test mode at a skew corner flagged most rows while tT sat at 1.049 of the nominal
       crossing there.
     - Defeats the trim's purpose at the skew corners
     - tT over the nominal crossing between 1.08 and 1.12 at every corner, set on the extracted row with the
       +150 mV row still flagged at ss
     - The strobe bench at every corner; trim_mc at both skew corners, two samples each (make skew-trim,
       recorded in doc/skew_trim.md)
   * - R29
     - The bank's footers gated from PHI would put some 2.2 pF on it; PHI would reach 50% about 2 ns late at
       ss and every row would read wrong.
     - Breaks function, the trim and FAIL_WORD in every row
     - FOOT = PHI and SE from a gate of its own beside PHI's, on CLK, done_b and SE, with one 64/128
       inverter; PHI keeps the 16-row load less the footers. The slice carries 28 rows of footer gates.
     - bank_strobe (FOOT at 90% ahead of the search lines at 10%) and bank_slice (SL's 50% against the
       16-row macro's plus 10%), in ``signoff/dabtag_bank32.toml``
   * - R30
     - A footer that is on in every search saves no leakage while the clock runs.
     - The bank's leakage figure cannot be met as first planned
     - The saving is stated for standby only, measured over 100 us with CLK low; the footer is 9.6/0.18
       and sized from the one-bit miss
     - The footer bench at ff: standby leakage with the footer and with VSR on VSS
   * - R31
     - The strobe chain's stacks returned straight to VSS, so the footer's delay would have moved tT under
       the crossing at the skew corners.
     - Breaks trim_nominal at the skew corners of the bank
     - strobe_gen32: every stage stack and pulse-width stack returns through a copy of the footer gated
       by FOOT, and the stages start from PHI; the 5% is taken against the same row with VSR on VSS
     - bank_strobe at ss and ff in CI and at the five corners in ``make bank`` (doc/bank.md); the footer
       bench's crossing at ss
   * - R32
     - The first plan judged none of the bank's figures in CI, or added about 115 CPU-minutes.
     - No figure of the bank gated in CI, or CI over its limit
     - ``signoff/dabtag_bank32.toml`` at ss and ff only: the loaded slice, the strobe bench and the
       footer bench; the other corners and the whole bank at tt in ``make bank``
     - The ledger table from CI's own run
