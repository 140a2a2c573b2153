Design review table
===================

The mixer plan was reviewed twice before design work, once more after the harmonic generation release and a fourth time after the reduced-netlist release. The first review worked concrete cases with schematic probes on the kit's models and changed the plan. The second review worked cases by reading the plan and the specification only. This table keeps every finding that held for the plan, with the fix and the test or run that covers it. A finding whose part is not built yet has no covering run, and its row names the pending item (signoff/pending) that stands for it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - The gain was computed with the differential load and without the bench's 10 kohm loads. The first sizes (RF pair 2 x 16 um / 0.26 um near gm/ID 9, 1.5 kohm loads) gave -3.5 to -11.5 dB against the 8 dB row, and gain times intercept amplitude is bounded by I2 RL.
     - high
     - PMOS current-source loads with a common-mode loop, the RF pair at 2 x 128 um / 0.13 um near gm/ID 20, injection at 0.75 of the tail, the LO pair at 2 x 80 um, loads of 16 kohm per side.
     - The mixing stage is built (injection, bias, cm_amp and mixing_stage pass drc, lvs and pex in ``signoff run``) with PMOS load sources, the common-mode loop, injection at a share of 0.80 to 0.94 of the tail where the search ends, and loads of 32 kohm per side (chosen by the sizing runs, doc/mixing.rst). Its schematic study with harmonic_gen and the controller's search (``make -C benches/mixing study``) gives 9.24 to 12.68 dB in high gain, 9.24 dB at slow_hot, and ``make -C benches/mixing gaincheck`` compares the gain at tt with I2 RL (dgm/dID) / 4. The conversion bench on the block's reduced extracted netlist at every corner of ``signoff run`` (doc/block.rst) gives 7.45 to 11.46 dB in high gain, 7.45 dB at slow_hot against the 8 dB row, which stays open (mixer:spec:conversion_gain_high). Its IIP3 is -3.06 to -1.81 dBm.
   * - 2
     - At 1.08 V with resistive loads the IF sat at 0.50 to 0.60 V, the RF pair had 0 to 0.1 V, and a fixed RF gate bias put the LO pair into triode (ratio 20 % instead of 35 %).
     - high
     - Outputs held at 0.75 V by the common-mode loop, S, X and the outputs set from replicas, and slow_cold added to the signed-off corners.
     - slow_cold is a corner of the locked limits. The drain-source margin print at slow_cold, code 63 and the largest IF swing of the IIP3 run (``make -C benches/mixing margin``, doc/mixing.rst) finds every signal device at or above its vdsat except the LO pair's conducting side at the peak of its drive (-0.002 V); the PMOS that feeds the RF bias replica is in triode (-0.079 V), so X follows the supply and sits at 0.44 to 0.71 V over the corners rather than near 0.5 V (gisqr:case:x_level), and the outputs sit at 0.73 to 1.04 V rather than 0.75 V (gisqr:case:if_common_mode). The conversion bench on the extracted block reads the same IF levels (0.726 to 1.040 V) at every corner of ``signoff run``, with every row but the slow_hot gain met (doc/block.rst).
   * - 3
     - The replica sat above S at every code, so the tail search always returned code 0 and lost 2 dB of gain. The ratio falls monotonically with tail current and has no plateau.
     - high
     - The search finds the largest tail current at which the ratio still reaches 35 %, with a replica density chosen from simulation. A search that ends at code 0 or 63 fails the bench.
     - The harmonic bench at every corner of ``signoff run`` (benches/harmonic/harmonic.sp, on the extracted harmonic_gen with the controller in the loop): the search ended at codes 27 to 31 with ratios of 44.4 to 54.8 %, and the bench fails a search that ends at 0 or 63 (``test_a_search_at_an_end_code_fails``). It prints the ratio at both end codes. The controller's Icarus testbench with a plant model holds every threshold (``make -C trim sim``). The replica density and tail range come from ``make -C benches/harmonic codes`` (doc/harmonic.rst).
   * - 4
     - A sign-and-magnitude offset search truncates, so the residue lies anywhere in one LSB and a 3-sigma comparator fails a 200-sample run with 42 % probability.
     - high
     - DAC levels at odd half-LSB multiples, an LSB of 3 mV, a 3.5-sigma comparator of about 170 um2 per input device, and a DAC span of about 5 sigma of the raw offset.
     - Not built yet (gisqr:bench:calibration, gisqr:make:mc, gisqr:trim:controller). Case 1 of the second review shows that the odd half-LSB levels alone do not bound the residue to half an LSB.
   * - 5
     - With the 10 kohm loads the gain step was 8.1 dB, and a PMOS switch with 0.5 to 0.6 V of drive reaches the 6.9 dB bound near 450 ohm.
     - medium
     - A shunt of 2.5 kohm per side including a transmission gate, sized at slow_hot, and the step computed with the bench load.
     - gain_switch passes drc, lvs and pex in ``signoff run``, and its worst on-resistance over 0.6 to 0.9 V is 77 ohm at slow_hot and 244 ohm at slow_cold (``make -C benches/switch``, doc/passives.rst). With the 32 kohm loads the shunt is 1.4 kohm per side (sizing runs, doc/mixing.rst), and the mixing stage's schematic study gives a step of 8.50 to 9.58 dB over the corners (``make -C benches/mixing study``). On the extracted block the conversion bench of ``signoff run`` gives a step of 8.31 to 9.39 dB (doc/block.rst). The step computed by hand from the resistors, the switch and the output resistances with the bench load is 9.66 dB at tt against 9.13 dB from the bench on the same schematic (``make -C benches/block step``).
   * - 6
     - A noise figure to +/-1 dB needs about 10 us of transient noise at each corner, which took CI to about 75 minutes on 2 cores.
     - high
     - The noise row at tt only, with its reason, in the locked limits, and every bench in the time budget with the 2-core machine as the binding case.
     - The noise row carries corners = ["tt"] in the locked limits. The bench is not built yet (gisqr:bench:noise). The times of each release are recorded in Build and sign-off times, where the harmonic bench and its fault now fit their lines of the budget on two cores.
   * - 7
     - A 1 pF LO coupling capacitor into 80 to 160 fF of gate loses 14 % of the LO swing and about 2 dB of gain.
     - medium
     - LO coupling of 2 pF and RF coupling of 4 pF, at least ten times the gate capacitance.
     - The capacitors of the fix are built: lo_coupling (2.0 pF) and rf_coupling (4.0 pF) pass drc, lvs and pex in ``signoff run``, and their values agree with an AC run of their netlists (tests/test_capacitor.py). The harmonic bench drives the LO from 100 ohm through the two 2 pF couplings inside harmonic_gen at every corner of ``signoff run``. The mixing stage's schematic study drives the RF from 100 ohm through term_res and the two 4 pF couplings inside mixing_stage at the four corners (``make -C benches/mixing study``). The conversion bench drives the LO and the RF the same way on the block's reduced extracted netlist at every corner of ``signoff run`` (doc/block.rst).

Second review
-------------

The five cases of the second review all hold for the plan as written. They were checked by working the plan's own numbers and the search as the plan describes it. Nothing was simulated, because none of the parts that they concern is built yet. Each rule below is written into the pending row of the part that must keep it.

.. list-table::
   :header-rows: 1
   :widths: 4 38 36 22

   * - #
     - Failing case
     - Rule for the part
     - Pending item
   * - 1
     - Every trial of the 5-step search is made at a final level (k - 15.5) LSB, so the search ends at the last code that still leaves the output below zero and the residue lies anywhere within one LSB. A raw offset of -0.4 LSB ends at code 15 with -0.9 LSB, where code 16 would leave 0.1 LSB. At the high-resistance corner one LSB is 3.5 mV, and with the comparator and ripple terms the total reaches 5.5 mV against 5 mV.
     - During the search every trial level is lowered by half an LSB (a half-LSB current switched by the controller and off afterwards), so decisions fall midway between final levels and the residue stays within half an LSB.
     - gisqr:case:offset_half_lsb, gisqr:trim:controller, gisqr:bench:calibration
   * - 2
     - GAIN belongs to the user, so a search run with GAIN = 0 calibrates with the shunt on. Its comparator and ripple errors are 2.8 times larger once the user selects high gain, which gives up to 7.35 mV.
     - The user's gain request passes through the controller, which holds GAIN at 1 until the offset search ends. The calibration bench starts with low gain requested.
     - gisqr:case:gain_forced_high, gisqr:bench:calibration
   * - 3
     - The conversion bench names no tail code. At slow_hot a bench that fixes TAIL at 63 measures about 1.8 dB more gain than the trimmed code gives, so a block short of 8 dB can pass the gain row.
     - The conversion, feedthrough, leakage and noise benches run at the TAIL and OFS codes that the controller's searches choose at the same corner, and fail when those codes are missing.
     - The conversion bench on the block runs the controller's tail search in the loop at each corner and fails a log with no searched code, a raised flag or an end code (``--search`` of benches/mixing/conversion.py, tests/test_conversion_post.py); the OFS code joins with the offset search (gisqr:trim:controller). Not built: gisqr:bench:feedthrough, gisqr:bench:leakage, gisqr:bench:noise
   * - 4
     - The controller starts both searches after reset with no link to EN. With EN raised after reset the decisions are made with every branch off, the codes end at their limits, and the offset DAC alone adds about 46 mV. Nothing starts a new search.
     - The controller takes EN and starts the searches a fixed count of STROBE periods after reset is released with EN high. The calibration bench includes a late-EN sequence.
     - For the tail search: the controller's Icarus testbench runs the late-EN sequence (reset released with EN low, EN raised, then dropped and raised with a new threshold) and holds the first decision 36 STROBE periods after each rising EN (``make -C trim sim``, tests/test_trim.py). The conversion bench searches after reset, after EN is lowered and raised and after a late EN, and all three searches end at the same code at every corner (doc/block.rst). The offset search and the calibration bench are not built (gisqr:case:search_after_enable, gisqr:trim:controller, gisqr:bench:calibration).
   * - 5
     - The 2LO current at X couples equally through both gate-source capacitances to RFP and RFN. A bench that reads the RF pins into one 100 ohm differential source cancels this common-mode leakage, so the isolation row reads high whatever the leakage is (an estimate of 32 dB against 55 dB).
     - The leakage bench drives RFP and RFN from separate 50 ohm sources to VSS and adds the 2LO power delivered to both pins.
     - gisqr:bench:leakage

Third review
------------

The plan changed after the harmonic generation release, so that benches simulate a reduced copy of the extracted netlist, the whole block is laid out stage by stage, and the time budget is counted again. The third review worked cases by reading the changed plan and the specification. Its five findings hold, and each is fixed in the plan as below or answered with the reason for another fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 13
     - A fault runs the corners of its row one after another with one job, so its whole time adds to the wall. The harmonic fault alone took 31 minutes of a 42-minute CI on eight cores, and the budget as first drawn came to 85 to 90 minutes on two cores.
     - high
     - The budget is counted with the faults serial. The supply bench runs at forced codes without a search, the feedthrough figures come from the leakage run, the conversion window is 0.5 us in each mode, the late-EN sequence runs at the corners only, the wait after reset is set from the start-up run, and there is no block-level bypass fault. The estimate is 54 minutes on two cores.
     - The harmonic bench and its fault now run on the reduced extraction (Reduced netlists), and Build and sign-off times records this release's CI on two cores with each item's share. The conversion and supply benches on the block measured 170 to 187 and 111 to 130 CPU seconds per simulated us on the reduced extraction against the plan's 100 (``make -C benches/block cpu`` after runs at ed740d2), CI on two cores took 20 min 22 s as the median of three fresh clones of ed740d2, and Build and sign-off times recounts the budget from them. The calibration, leakage and noise benches are not built (gisqr:bench:calibration, gisqr:bench:leakage, gisqr:bench:noise).
   * - 14
     - Moved to the block's gain row, the bypass fault would be caught only with a gain margin under about 1.8 dB at slow_hot, which the design aims to exceed, and it would add about 11 serial minutes to every CI run.
     - high
     - Not moved. The fault stays a listed miss on the ratio row, stated with the capacitance that S keeps without the bypass and with the block's gain with and without it. The proposed own check of at least 10 pF from S to VSS in the extracted netlist was not taken, because it would only confirm that the patched part is gone.
     - The AC probe of S on the extracted cell without the bypass (``make -C benches/harmonic s_probe``): 1.69 pF at tt and 1.72 pF at slow_hot at 2.45 GHz, against 12.96 and 11.88 pF with it (Harmonic generation cell, Faults). The fault is listed in tests/misses.md and stays on the pending list (mixer:faults:bypass_removed). One study run of the conversion bench at slow_hot on the block's schematic without the bypass gives 6.93 dB against 9.24 dB with it, so the bypass is worth 2.31 dB there (``make -C benches/block bypass``, doc/block.rst).
   * - 15
     - Shortening a bench to fit the budget can move its figures with no check failing, for example a noise record under 10 us, settling cut before an offset read, or a step coarser than 1/16 of the RF period.
     - medium
     - Each bench states its smallest settling, window and step from a convergence run, and is never shortened below them.
     - For the harmonic bench, ``benches/harmonic/convergence.py`` halves and doubles the step, the settling, the record and the end-code settling at tt (Harmonic generation cell, Convergence). The step is kept at 1/32 of the LO period, which moves the ratio by 0.67 points when halved against a tenth of the margin of 1.9 points. The conversion bench's convergence run at slow_hot halved and doubled the settling, halved the step and doubled the windows (``make -C benches/block convergence``, doc/block.rst); the bench now settles the halved 60 and 50 ns. The supply bench's convergence run at fast_cold halved and doubled its settling, window and step (``make -C benches/block supply_convergence VIEW=extracted``, doc/block.rst), and the bench now reads 20 LO periods at 16 points each after 80 ns, the least settling. The calibration, leakage and noise benches must bring their own.
   * - 16
     - The plan still set the search target at 35 %. The drawn pair crosses 35 % above the tail range, so a target of 35 or 40 % ends the search at code 63 at tt.
     - medium
     - The plan states the target as built, a replica density of 5 uA per um with the search ending at codes 27 to 31 after extraction and ratios of 44 to 55 %, and the condition for moving it.
     - The harmonic bench at every corner of ``signoff run``, whose post script fails a search that ends at code 0 or 63 (``test_a_search_at_an_end_code_fails``).
   * - 17
     - A merged group draws one length deviation where Magic's 32 finger cards average 32 draws. For the RF pair that was estimated at 0.77 mV of input offset against 0.14 mV, and a 20-sample sigma cannot tell them apart.
     - low
     - Stated in the plan. The error reads the offset high and never passes a failing sample. It is measured once with at least 50 samples on a cheap cell. Leaving minimum-length fingers unmerged in mismatch runs was not taken, because it would cost about 1.7 times the time of each sample.
     - ``make -C benches/mismatch rf_offset``, 200 samples of rf_pair's input offset at tt (Reduced netlists, Mismatch): 2.75 mV sigma on the schematic, 1.34 mV on the unreduced extraction and 2.81 mV on the reduced one. The reduction reads 2.09 times high, more than the estimate, because the current's sensitivity to length is 2.64 at 0.13 um. The consequence for the offset DAC's span is carried by gisqr:bench:calibration.

Fourth review
-------------

The reduced-netlist release measured what row 17 had estimated. The merged cards read rf_pair's input offset at 2.81 mV sigma against 1.34 mV on Magic's finger cards, so the raw IF offset on the calibration bench's netlist would have been about 16 mV sigma against the offset DAC's +/-46 mV span. The plan first widened the span and paid for the larger LSB with a comparator of 370 um2 per input device. The fourth review worked the offset calibration and the time budget by hand and with three small probes of the kit's models, and its three findings hold.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 18
     - A comparator input device of 370 um2 presents 0.49 pF with its tail off, 2.9 pF in saturation and 4.5 pF in triode at 5 MHz. Switched at 50 MHz against 5 kohm and 1.3 pF on an IF node, it pulled the node to 0.49 V during evaluation and pushed it to 1.03 V after reset at every corner, and charge sharing scaled the IF difference at the decision by 0.43.
     - high
     - The IF comparator is an auto-zeroed preamplifier with small input devices, followed by the latch. Its residue after auto-zero is the budget's comparator term.
     - comparator_if is signed off and placed in the block (Offset calibration, IF comparator). Each input presents 5.5 fF in auto-zero and with the preamplifier off and 64 fF in compare on the extracted cell, and ``make -C benches/block kickback VIEW=extracted`` moves each IF node of the block by about 8 mV of common mode at a decision and the IF difference by 0.19 mV just before the next one. The conversion bench with the comparator in place loses 0.10 dB at slow_hot (doc/block.rst). The comparator's residue, 3.65 mV at 3.5 sigma, misses the budget's 1.0 mV term (gisqr:case:comparator_residue), and the calibration bench is not built (gisqr:bench:calibration).
   * - 19
     - A trial level settles through the load and the IF node's capacitance (6.5 ns at tt, 6.8 ns at the high-resistance corner). An 8 LSB step before the second decision leaves 1.5 to 2.0 mV after 20 ns and about 7 mV after half a STROBE period, which takes about 8 % of samples past 5 mV.
     - high
     - Each offset decision waits a settling count of STROBE periods, the least in which an 8 LSB step settles within 0.1 mV at the high-resistance corner in the block's step response.
     - Not covered yet. The controller's offset search, its settling count and the block's settling run are not built (gisqr:trim:controller, gisqr:bench:calibration).
   * - 20
     - The corner calibration needs the wait, both searches and two settled windows in each of two sequences with EN low between them (1.7 us). Leaving the RF pair on finger cards in the samples would add about 27 CPU minutes, which takes CI to 62 to 67 minutes on two cores.
     - medium
     - The reduction writes each merged group of the RF pair as k cards (k of at least 4), exact at nominal. The raw IF offset falls to about 10 mV sigma and the span to about +/-40 mV.
     - ``make -C benches/mismatch rf_offset_cards`` (Reduced netlists, Split cards on the RF gates): rf_pair's input offset reads 1.76, 1.54 and 1.45 mV sigma with 4, 8 and 32 cards against 2.81 mV with one, and the tests of benches/reduce.py hold the split exact at nominal to 1e-6. The block's benches write 8 cards on each RF gate. ``make -C benches/block raw_offset VIEW=extracted CARDS=8`` gives a raw IF offset of 8.32 mV sigma over 50 samples at tt, and the offset DAC's span is +/-40.3 mV at tt (Offset calibration, Raw IF offset). The calibration bench and its CPU time are not built yet (gisqr:bench:calibration).

Findings after the block's first layout
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Crossings were listed as not run, though the block fails three. The ratio's margin was stated for the block, not harmonic_gen with X held.
     - medium
     - Both documents corrected.
     - gisqr:study:crossings, Harmonic bench
   * - P2
     - After a late EN the search decided on a settling bias, ending at codes 0 to 7.
     - high
     - Replica at four units, 2.5 kohm gate resistors, a 36-period wait, 70 ns before each decision.
     - Conversion bench, three searches
