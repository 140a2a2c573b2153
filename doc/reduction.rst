Reduced netlists
================

Magic writes every gate finger of an extracted cell as an instance card of its own, and every dummy as a card whose terminals are tied. The benches therefore simulate a reduced copy of signoff's extracted netlist, written by ``benches/reduce.py``, in which each group of parallel fingers is one instance of the kit device with m equal to the group's size. The kit's sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos pass m to the PSP instance as its multiplier, so the reduced copy simulates the same circuit with far fewer devices.

Reduction
---------

Two kit MOS instances of one subcircuit are merged when they have the same model, the same gate and bulk nets, the same text of every parameter other than the diffusion areas and perimeters, and the same two diffusion sides, where a side is a net together with its area and perimeter (ad and pd on the drain, as and ps on the source). Drain and source may therefore be exchanged between members only together with their areas and perimeters, so each net keeps its junctions. The kit's PSP model is symmetric in drain and source, so such a merge is exact. The merged instance is the first member's card, unchanged, with m appended, and it stands where the first member stood. A MOS instance whose four terminals share one net is dropped, because it can carry no current and its capacitances lie between one node and itself. Every other line passes unchanged and in order, and instances that differ in any net or any value stay apart, so no approximation is made.

The reducer stops with a message that names the file and line, and writes nothing, on:

- a missing or empty file,
- a line that is neither an element, a dot command nor a comment,
- a kit MOS card with other than four nodes, or with a word after its model that is not NAME=VALUE,
- a card that already carries m,
- a continuation line that follows the start of the file, a comment or a blank line,
- a .ends with no .subckt open, or a .subckt that is not closed,
- an output path that is the netlist itself.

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
- the reduction refuses the netlist, or a setting (netlist, header or folder) is missing.

``--header``, ``--netlist`` and ``--dir`` give the same settings by hand, so a bench can run on the schematic with a corner file of its folder as the header, for example:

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

The offset row of the specification is judged on 20 mismatch samples, and its benches run on reduced netlists. The offset budget puts the raw IF offset near 9 mV sigma, with 1.35 mV of input offset for the RF pair, close to the 1.34 mV of the finger cards, times a DC gain of 5.6. With merged cards that part becomes about 2.8 mV, or some 16 mV at the IF, so the +/-46 mV span of the offset DAC is about 3 sigma of the simulated raw offset rather than 5. The calibration bench is not built yet, and its pending row carries this.
