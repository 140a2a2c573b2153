Reduced netlists
================

Magic writes every gate finger of an extracted cell as an instance card of its own, and every dummy as a card whose terminals are tied. The benches therefore simulate a reduced copy of signoff's extracted netlist, written by ``benches/reduce.py``, in which each group of parallel fingers is one instance of the kit device with m equal to the group's size. The kit's sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos pass m to the PSP instance as its multiplier, so the reduced copy simulates the same circuit with far fewer devices.

Reduction
---------

Two kit MOS instances of one subcircuit are merged when they have the same model, the same gate and bulk nets, the same text of every parameter other than the diffusion areas and perimeters, and the same two diffusion sides, where a side is a net together with its area and perimeter (ad and pd on the drain, as and ps on the source). Drain and source may therefore be exchanged between members only together with their areas and perimeters, so each net keeps its junctions. The kit's PSP model is symmetric in drain and source, so such a merge is exact. The merged instance is the first member's card, unchanged, with m appended, and it stands where the first member stood. A MOS instance whose four terminals share one net is dropped, because it can carry no current and its capacitances lie between one node and itself. Every other line passes unchanged and in order, and instances that differ in any net or any value stay apart, so no approximation is made.

``--split-gates NET[,NET] --cards K`` writes every merged group whose gate is on one of the named nets as K instance cards instead of one. Each card is the first member's card with m equal to the group's size over K, named after the first member with a suffix ``_1`` to ``_K``, and the K cards stand where the first member stood. The sum of the K cards is the same device as the one card at nominal, so the split changes only how a mismatch run draws (see Mismatch below). A net name applies in every subcircuit and is compared as it is written, and a single instance on a named net stays as it is. K = 1 gives the plain reduction. The two options go together, and benches/command.py passes them on to the reduction.

The reducer stops with a message that names the file and line, and writes nothing, on:

- a missing or empty file,
- a line that is neither an element, a dot command nor a comment,
- a kit MOS card with other than four nodes, or with a word after its model that is not NAME=VALUE,
- a card that already carries m,
- a continuation line that follows the start of the file, a comment or a blank line,
- a .ends with no .subckt open, or a .subckt that is not closed,
- an output path that is the netlist itself,
- a merged group on a named gate net whose size K does not divide (the message names the net, the size and K),
- a named gate net that no merged group uses,
- a K that is not a whole number of at least 1, a net list with an empty or blank name or a name given twice, one of the two options without the other, or a split card whose name is already used in its subcircuit.

Net names are compared as they are written. ngspice does not tell upper from lower case, so two cards that differ only in the case of a net stay apart. That costs time but never accuracy.

On signoff's extraction of harmonic_gen (capacitance only) the reducer finds 814 kit MOS instances. It drops 188 dummies and merges 613 fingers into 44 instances, and 13 instances stay alone, so 57 MOS instances are left. A test in tests/test_reduce.py runs four fingers of one device (two of them turned, with their areas) and a dummy through ngspice before and after the reduction, and the drain current and the small-signal drain current at 1 GHz agree to 1e-6.

Command benches
---------------

Each bench of the specification is a ``command`` bench of signoff. ``benches/command.py`` reduces ``$SIGNOFF_NETLIST`` into ``$SIGNOFF_DIR/reduced.spice``, writes ``bench.sp`` there from the bench deck's title line, an include of ``$SIGNOFF_HEADER`` (models, temperature, seed and parameters), an include of the reduced netlist and the rest of the deck, and runs ``ngspice -b`` in that folder with one thread and the kit's .spiceinit. ``$ROOT`` in the deck becomes the project's root, as signoff does for a deck, so the controller's d_cosim library is found. The figures that the deck prints as ``name = number`` are passed on, then the post script runs in the project's root with ``SIGNOFF_DIR`` set, and its figures are passed on too. The deck itself stays a plain ngspice deck with no models or cells of its own.

The command exits non-zero, with a message that names the cause, when:

- ngspice exits with a status other than zero,
- a line of the log is an error (``Error``, ``ERROR``, ``PPerror``), a failed measure, a library that did not load, a d_cosim instance without its library, a missing vector, an aborted analysis, or a figure printed as nan, inf or nothing (ngspice goes on after each of these and still exits with 0),
- an output file named by ``--output`` was not written or is empty (outputs of an earlier run in the folder are removed first),
- the post script fails or prints a line that is not ``name = number``,
- no figure was printed at all,
- the reduction refuses the netlist or its options, or a setting (netlist, header or folder) is missing,
- ``--split-gates`` or ``--cards`` is given with ``--unreduced``.

``--header``, ``--netlist`` and ``--dir`` give the same settings on the command line, so a bench can run on the schematic with a corner file of its folder as the header, for example:

.. code-block:: sh

   python3 benches/command.py --deck benches/harmonic/harmonic.sp --header benches/harmonic/corner_tt.inc \
       --netlist build/harmonic_gen.spice --dir build/harmonic/hand_tt

``--unreduced`` simulates the netlist as it is, which is how the reduction was compared with the full netlist below.

Equivalence
-----------

The harmonic bench at tt gives the same figures on the reduced and on the unreduced extraction of harmonic_gen to 6e-6, in 31 s of CPU time against 410 s (Harmonic generation cell, Harmonic bench).

Mismatch
--------

In a mismatch run the kit draws its width and length deviations once for each instance card, and its threshold and mobility deviations with a sigma of 1/sqrt(m w l). A merged card therefore keeps the full length and width spread of one finger, as the schematic's single card of a device does, while Magic's finger cards average their independent draws. The threshold and mobility terms are the same in both. The reduction can only add variance, so a reduced netlist reads an offset sigma high, never low.

The size of the effect was measured once on rf_pair (sg13_lv_nmos, 2 x 32 fingers of 4 um / 0.13 um) at tt by ``make -C benches/mismatch rf_offset`` (39 s on two cores). An ideal 0.3 mA tail sinks from X, both drains are held at 0.75 V by 0 V sources, and the gate common mode is 0.9734 V, which puts X at 0.5 V with the nominal models. A behavioural source drives the differential gate voltage from the difference of the drain currents with a gain of 1e6 V/A, limited to 0.1 V by a tanh, so each operating point settles with equal drain currents and the differential gate voltage is the input offset. The largest remaining current difference over all samples is 8 nA, under 3 uV at the input. Every sample is one operating point after ``mc_source`` with mos_tt_mismatch, reltol 1e-6 and vntol 1e-9, 200 samples with seed 20253 on each netlist.

The extraction for this study uses capacitance only, as for the larger cells, because with wire resistance every finger sits on nodes of its own and nothing merges. The target writes its own configuration (signoff/mixer.toml with parasitics "c" for rf_pair) and extracts with ``signoff extract --to`` into build/mismatch. Its two dummies have their gates on VSS and both diffusions on X, so they are kept, carry no current and do not move the offset.

.. list-table:: Input offset of rf_pair at tt, 200 samples each
   :header-rows: 1

   * - Netlist
     - MOS cards
     - Mean (mV)
     - Sigma (mV)
     - Hand sigma (mV)
   * - schematic (build/rf_pair.spice)
     - 4 (two of w = 128 um with ng = 32, two dummies)
     - 0.00
     - 2.75
     - 2.90
   * - extraction, unreduced
     - 66 (64 fingers of w = 4 um, two dummies)
     - -0.03
     - 1.34
     - 1.42
   * - extraction, reduced
     - 4 (two of w = 4 um with m = 32, two dummies)
     - 0.17
     - 2.81
     - 2.90

The reduced netlist reads the offset sigma 2.09 times as high as the unreduced extraction, and it agrees with the schematic within the sampling error (a sigma from 200 samples is known to about 5 %), because both draw the length once for each device. No mean differs from zero by more than its standard error of 0.1 to 0.2 mV. The samples of different netlists are not paired, because the draws come in another order, so only the statistics compare.

The hand estimate takes the operating point of ``benches/mismatch/rf_offset_op.sp`` (nominal models, X at 0.5 V, drains at 0.75 V, 0.150 mA and gm/ID = 22.3 per device) and the change of one device's drain current for a step of each PSP instance parameter. Each term is the relative current error over gm/ID.

.. list-table:: One device of rf_pair
   :header-rows: 1

   * - Term
     - Sensitivity
     - Kit sigma
     - Input-referred (mV)
   * - threshold
     - d ln(ID) / d(delvto) = -22.1 /V
     - 3.9 mV um over sqrt(16.64 um2)
     - 0.947
   * - mobility
     - d ln(ID) / d ln(factuo) = 1.00
     - 0.5 % um over sqrt(16.64 um2)
     - 0.055
   * - length, one card
     - d ln(ID) / d ln(L) = +2.64
     - 2 nm on 0.13 um
     - 1.819
   * - width, one card of 4 um
     - d ln(ID) / d ln(W) = 1.49
     - 4 nm on 4 um
     - 0.067

The pair's sigma is sqrt(2) times the root sum of squares of one device's terms. The extraction's 32 cards divide the length and width terms by sqrt(32), which gives 1.42 mV, while the merged card and the schematic's card keep the whole length term and give 2.90 mV. At 0.13 um the current rises with length (reverse short-channel effect), and its sensitivity of 2.64 makes the length term 2.4 times larger than an estimate with a magnitude of 1 at gm/ID = 20. The length term alone is 2.57 mV for the pair with merged cards against 0.45 mV averaged over 32 cards.

The offset row of the specification is judged on 20 mismatch samples, and its benches run on reduced netlists. The offset budget puts the raw IF offset near 9 mV sigma, with 1.35 mV of input offset for the RF pair, close to the 1.34 mV of the finger cards, times a DC gain of 5.6. With merged cards that part becomes about 2.8 mV, or some 16 mV at the IF, so the +/-46 mV span of the offset DAC is about 3 sigma of the simulated raw offset rather than 5. With the RF gates split into 8 cards (below) it is about 1.5 mV, or some 8.6 mV at the IF. The calibration bench is not built yet, and its pending row carries this.

Split cards on the RF gates
---------------------------

The reduction can write each RF gate's merged group as k cards of m = 32 / k (``--split-gates`` and ``--cards``, see Reduction). Every card draws its own length and width, so those two terms fall by sqrt(k), while the threshold and mobility terms stay as they are. The hand sigma for k cards is sqrt(2 (vt^2 + beta^2 + (length^2 + width^2) / k)) with the terms of the one-device table above, and ``rf_offset_op.sp`` prints it for k = 4, 8 and 16.

``make -C benches/mismatch rf_offset_cards`` runs the deck of the previous section, 200 samples with seed 20253, on the three netlists above and on the reduced extraction with RFP and RFN split into 4, 8, 16 and 32 cards. The runs go two at a time on two cores, each one ngspice process with one thread. The CPU time (user and system) of each run covers 201 operating points (the 200 samples and the repeat of sample 0) and is given per operating point. Each run folder lies under build/mismatch.

.. list-table:: Input offset of rf_pair at tt with split cards, 200 samples each
   :header-rows: 1

   * - Netlist (run folder)
     - MOS cards
     - Mean (mV)
     - Sigma (mV)
     - Hand sigma (mV)
     - CPU per sample (ms)
   * - schematic (rf_offset_schematic)
     - 4
     - 0.00
     - 2.75
     - 2.90
     - 17
   * - extraction, unreduced (rf_offset_extracted)
     - 66
     - -0.03
     - 1.34
     - 1.42
     - 167
   * - reduced, one card (rf_offset_reduced)
     - 4
     - 0.17
     - 2.81
     - 2.90
     - 11
   * - reduced, 4 cards (rf_offset_cards4)
     - 10 (8 of m = 8)
     - -0.13
     - 1.76
     - 1.86
     - 24
   * - reduced, 8 cards (rf_offset_cards8)
     - 18 (16 of m = 4)
     - -0.15
     - 1.54
     - 1.62
     - 62
   * - reduced, 16 cards (rf_offset_cards16)
     - 34 (32 of m = 2)
     - 0.04
     - 1.45
     - 1.49
     - 87
   * - reduced, 32 cards (rf_offset_cards32)
     - 66 (64 of m = 1)
     - 0.05
     - 1.45
     - 1.42
     - 155

Every MOS count includes the two dummies. The first three runs give the figures of the previous section to the digits shown. The sigma falls with k as the hand estimate does, and every run lies within 6 % of its hand value. The 32 cards of m = 1 are the extraction's finger cards without its capacitances, and their 1.45 mV differs from the extraction's 1.34 mV by about one standard error of the difference (0.10 mV), which is sampling alone. The CPU times come from a shared machine and serve only to rank the runs.

On the block the RF pair's gates are the nets mixing_stage_rgp and mixing_stage_rgn of signoff's extraction of harmonic_mixer. They carry the names of rf_pair's gate pins (RGP and RGN) inside mixing_stage, so Magic does not name them by position and no label is needed. Each gate holds one merged group of 32 fingers, and ``benches/reduce.py`` splits both groups for k = 1, 4, 8, 16 and 32 and refuses k = 3. ``make -C benches/mismatch supply_cards`` runs the block's supply bench at tt (VDD at 1.2 V, as benches/block holds it) on that extraction with each gate as 1, 4, 8, 16 and 32 cards. The supply figure is 2.27626 mA in every run. The supply runs were repeated three times for each k with the same command line outside make, two at a time on two cores (build/mismatch/supply_repeat), and the conversion bench at tt was run two times for k = 1, 4 and 8 (build/mismatch/conversion_cards). The conversion figures are the same in all six runs.

.. list-table:: CPU time of the block's benches at tt against the cards on each RF gate
   :header-rows: 1

   * - Cards on each RF gate
     - MOS cards of the reduced block
     - Supply bench, three runs (s)
     - Conversion bench, two runs (s)
   * - 1
     - 110
     - 8.7, 9.3, 9.6
     - 256, 266
   * - 4
     - 116
     - 9.1, 10.3, 10.6
     - 264, 266
   * - 8
     - 124
     - 9.4, 10.9, 13.2
     - 274, 294
   * - 16
     - 140
     - 9.9, 11.6, 13.0
     - not run
   * - 32
     - 172
     - 12.0, 12.1, 13.1
     - not run

The block's benches that judge the offset use 8 cards on each RF gate, with the options ``--split-gates mixing_stage_rgp,mixing_stage_rgn --cards 8`` of benches/command.py. With 8 cards the RF pair's offset reads 1.54 mV, 15 % above the 1.34 mV of the finger cards, where one card reads 110 % and 4 cards 31 % above it. The 14 added cards cost about 9 % of the conversion bench's CPU time on the mean of two runs (284 s against 261 s), and 4 cards about 2 %, which is within the spread of single runs. A split leaves every nominal figure as it is, so the option can stand on every bench of the block. It cannot stand on the schematic, whose gates carry one card with ng and no merged group.
