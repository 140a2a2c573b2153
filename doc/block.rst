Mixer block
===========

harmonic_mixer is the whole mixer as far as it is built: harmonic_gen, which makes the 2LO current at X under the tail search, the injection source, the mixing stage, the 2 x 50 ohm RF termination at the RF pins, an enable switch, and the offset DAC and the IF comparator of the offset calibration (doc/calibration.rst). `gisqr.blocks.harmonic_mixer(spec='specs/mixer_2g45.toml')` runs the kit's PCells that the parameter file asks for and returns the block as a Cell, so that ``mix.gds('build/mixer.gds')`` and ``mix.spice('build/mixer.spice')`` write its layout and netlist. ``make`` writes the same views as build/harmonic_mixer.gds and .spice. ``mix.lef()`` raises NotImplementedError, because the LEF step is not built (gisqr:view:lef).

.. image:: ../build/harmonic_mixer.png
   :width: 700

A missing parameter file stops with ``spec: FILE: no such parameter file``. A file without a table that the block needs stops with a message that names the file and the table (``FILE has no [term_res] table``), and a size that a primitive refuses stops with the file, the table and the primitive's own message, which names the argument (``FILE [rf_pair]: w: ...``). The error names the table that holds the refused value, also where the value is read by another cell's builder (a [tail_units] width inside harmonic_gen, for example).

Ports
-----

.. list-table:: harmonic_mixer
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - supply, 1.08 to 1.32 V
   * - LOP, LON
     - LO, on the driven plates of harmonic_gen's 2 pF couplings
   * - RFP, RFN
     - RF, on term_res (50 ohm each to VSS) and the driven plates of the mixing stage's 4 pF couplings
   * - IFP, IFN
     - IF outputs
   * - IBIAS
     - 20 uA sunk into the block, the reference of every bias in it
   * - EN
     - VDD enables the block; VSS pulls IBIAS to VSS
   * - GAIN
     - VDD for high gain
   * - TAIL0 to TAIL5
     - tail DAC code, to harmonic_gen's bit switches and injection's reference bits
   * - STROBE
     - clock of both comparators
   * - CMP_TAIL
     - tail comparator decision
   * - OFS0 to OFS4
     - offset DAC code, VDD for a 1
   * - OFS_HALF
     - VDD lowers every offset DAC level by half an LSB and turns the IF comparator's preamplifier on
   * - CMP_OFS
     - IF comparator decision, VDD when IFP is above IFN at STROBE's rising edge

Every port is a Metal4 track that starts at the block's left side.

Floorplan
---------

The block is built by gisqr/blocks/mixer.py in two rows that face one channel. The upper row holds the enable switch, term_res, harmonic_gen and the offset DAC, each with its channel below it. The lower row holds the injection source turned by 180 degrees, the mixing stage mirrored about x and the IF comparator mirrored the same way, so that their channels face up. Between the rows runs the block's own channel of Metal4 tracks, one for each port (3 um for VDD and VSS), in the order LO, supply, clock, tail code, offset code, EN, IBIAS, GAIN, VSS, RF and IF from the top. Each pin of the cells' channels reaches its block track on a Metal5 vertical at the nearest column that meets no other Metal5, with its own row drawn out on Metal4 to that column. VDD and VSS take a 2 um vertical at about every 100 um of their rows. harmonic_gen is placed so that its X stands exactly above the mixing stage's X track, and one 2 um Metal5 vertical joins them. The injection source's X lies on the same row as the mixing stage's X, which is drawn on to it. The enable switch stands at the left end, near the pins, because a first placement at the right end gave EN's 0.7 mm track an antenna ratio over the kit's limit (Ant.b on Metal4 and above, found by ``make check-antenna``). The offset DAC stands to the right of harmonic_gen and the IF comparator to the right of the mixing stage, so that both reach the IF tracks with short verticals. The comparator's auto-zero reference (its CM port) is tied to IFN, so that one input plate never moves and the other moves by the IF difference only.

The enable switch (gisqr/blocks/enable.py, the cell enable) is an NMOS of 2 fingers of 1 um by 0.13 um from IBIAS to VSS, driven by an inverter of EN of the gain switch's inverter size, each NMOS in its own substrate ring. EN low pulls IBIAS to VSS, which turns off every mirror that IBIAS feeds. The common-mode amplifier's output PG is not pulled up, so the load sources stay partly on. A DC probe of the block's schematic at tt with code 63 and EN low drew 53 uA from VDD, 20 uA of it the IBIAS source's own, against 2.22 mA with EN high. The leakage bench owns that figure (gisqr:bench:leakage).

Sign-off
--------

harmonic_mixer and enable are cells of signoff/mixer.toml and pass drc, lvs and pex in ``signoff run`` with both own checks (``make check-guards``, ``make check-antenna``). Netgen matched 132 devices after its parallel merge. The block is extracted with capacitance only (``parasitics = "c"`` for the cell), for the reason given for harmonic_gen: with wire resistance every finger sits on nodes of its own and the benches' reduction merges nothing. The reduction of the block's extraction holds 1207 kit MOS instances, drops 215 dummies and writes 962 instances as 80 merged groups. The extraction took 8 s. The RF core study of the mixing stage (doc/mixing.rst) bounds what wire resistance does to the gain.

Both LVS faults of the pairs are planted in the block as well. lo_device_widened_block and if_ports_swapped_block apply the patches of lo_device_widened and if_ports_swapped, whose changes reach the block through the same builders, and each failed lvs:harmonic_mixer in the fault run of ``signoff run`` (6 of 7 faults caught, the seventh being the listed bypass miss).

Benches
-------

Both benches are command benches of signoff on the block's reduced extracted netlist. The conversion bench (benches/block/conversion.sp) runs the trim controller through d_cosim and makes three searches, each followed by a window in high gain, in two ngspice runs. The first run starts from the operating point with EN high and releases reset at 30 ns, and its search ends at 1160 ns. High gain is requested until 1.72 us, and each mode is read in a 0.5 us window from 1.22 and 1.77 us. EN is then lowered from 2270 to 2450 ns, the search after it rose ends at 3580 ns, and high gain is read again from 3.67 us. The second run ramps the supply in 10 ns with EN low, releases reset at 30 ns and raises EN at 70 ns, and its search ends at 1200 ns, with high gain read from 1.26 us. The LO comes from 100 ohm differential at -10 dBm. Two RF tones at 2.454 and 2.456 GHz (2LO + 4 MHz and + 6 MHz) come from 100 ohm differential at -25 dBm each, into the block's own termination. Each IF output has 10 kohm || 1 pF to VSS. Every window holds whole tone periods, with a step of 1/32 of the LO period, and the bench uses ngspice's KLU solver. After reset, d_cosim does not drive again an output that has not changed since the first run, so the second run drives OFS, OFS_HALF and GAIN from the deck at the values that the controller holds there.

benches/mixing/conversion.py reads the log and both records. It fails a run whose log has no searched code for any of the three searches, or whose search raised its flag, did not finish or ended at code 0 or 63 (``--search`` and ``--search-tag``, tests/test_conversion_post.py), and a run whose input level lies less than 10 dB below the intercept it computes. It prints tail_code, gain_high_db, gain_low_db, gain_step_db, iip3_high_dbm and iip3_low_dbm of the first window pair, and for the window after EN rose again and the late-EN window gain_high_enable_again_db and gain_high_late_en_db. It prints each of these two gains as gain_high_db as well, so the high-gain row judges all three.

The supply bench (benches/block/supply.sp) forces code 63 on the TAIL pins with no controller, EN and GAIN high, the RF pins to ground through 50 ohm each and the IF bench loads in place, and prints idd_ma, the mean current of the supply that feeds both VDD and the 20 uA IBIAS source, over 20 LO periods after 80 ns, with a step of 1/16 of the LO period (the settling, window and step come from the supply convergence run, Convergence). The supply row is held at 1.2 V at every corner.

.. list-table:: ``signoff run signoff/mixer.toml`` on the working tree before commit, cores 4 to 7, the reduced extracted block, with the conversion bench's earlier settling of 120 and 100 ns (Convergence)
   :header-rows: 1

   * - Corner
     - tail_code
     - gain_high_db
     - gain_step_db
     - iip3_high_dbm
     - iip3_low_dbm
     - idd_ma
   * - tt
     - 31
     - 9.27
     - 8.95
     - -1.81
     - -4.10
     - 2.267
   * - slow_hot
     - 23
     - 7.45
     - 9.39
     - -1.81
     - -3.90
     - 2.174
   * - slow_cold
     - 27
     - 11.46
     - 8.31
     - -3.06
     - -4.49
     - 2.136
   * - fast_cold
     - 31
     - 10.71
     - 9.18
     - -2.86
     - -4.65
     - 2.369

The gain step (6.9 to 10.9 dB), the IIP3 (at least -10 dBm) and the supply current (at most 2.5 mA) are met at every corner, the closest being the step at slow_cold (1.41 dB above its lower bound), the IIP3 at slow_cold (6.94 dB) and the current at fast_cold (0.131 mA). The high-gain conversion gain misses its 8 dB at slow_hot by 0.55 dB and stays open in signoff/pending with that figure (mixer:spec:conversion_gain_high). The tail search ended at the same codes as on the schematic (31, 23, 27 and 31).

With the offset DAC and the IF comparator
-----------------------------------------

The offset DAC and the IF comparator were placed in the block after the runs above. ``make -C benches/block conversion_extracted supply_extracted VIEW=extracted -j4``, pinned to cores 4 to 7 on the block's new extraction with each RF gate written as 8 cards, gave:

.. list-table:: The block with the offset DAC and the IF comparator, reduced extraction
   :header-rows: 1

   * - Corner
     - tail_code
     - gain_high_db
     - gain_step_db
     - iip3_high_dbm
     - iip3_low_dbm
     - idd_ma
   * - tt
     - 31
     - 9.17
     - 8.90
     - -2.02
     - -3.09
     - 2.308
   * - slow_hot
     - 23
     - 7.35
     - 9.34
     - -2.16
     - -2.77
     - 2.213
   * - slow_cold
     - 27
     - 11.37
     - 8.25
     - -3.45
     - -4.82
     - 2.173
   * - fast_cold
     - 31
     - 10.59
     - 9.13
     - -2.76
     - -3.37
     - 2.411

Against the same benches on the block without them (``make -C benches/block conversion_extracted`` at ed740d2, the settling and supply decks of this release), the new cells cost 0.10 dB of high-gain conversion gain at slow_hot (7.35 against 7.45 dB) and 0.09 to 0.12 dB at the other corners, through the capacitance that they put on the IF nodes. The search ends at the same codes. The gain step, the IIP3 and the supply current are still met at every corner, the closest being the step at slow_cold (1.35 dB above its lower bound) and the current at fast_cold (0.089 mA below 2.5 mA, 33 uA more than before, the DAC's reference branch and sinks). The high-gain gain at slow_hot stays open (mixer:spec:conversion_gain_high).

The block now measures 1113 um by 311 um, against 648 um by 238 um without the two cells, most of the growth being the offset DAC's sink array (doc/calibration.rst). The reduction of the new extraction holds 2027 kit MOS instances, drops 403 dummies and writes 1590 instances as 209 merged groups, against 1207, 215, 962 and 80 before. The conversion bench took 435 to 447 CPU s a corner (``make -C benches/block cpu``), about 60 % more than the 267 to 294 s without the new cells.

Searches after EN rises
-----------------------

The conversion bench's searches after EN rises found a fault in the block of the section above: after a late EN its search ended at codes 3, 1, 0 (with its flag) and 7 (tt, slow_hot, slow_cold, fast_cold), and the high-gain gain fell to 6.36, 5.08 and 7.48 dB at tt, slow_hot and fast_cold. The bias had not settled when the search started (doc/harmonic.rst, Tail search). The RF bias replica now runs at four units over a quarter of x_res, the gate bias resistors are 2.5 kohm, and the controller waits 36 periods and holds each later trial code 70 ns. ``make -C benches/block conversion_extracted supply_extracted VIEW=extracted -j4``, unpinned with eight ngspice runs at once, on the layout of aeb9dd0 with each RF gate written as 8 cards, gave:

.. list-table:: Conversion and supply benches on the block's reduced extraction, layout of aeb9dd0
   :header-rows: 1

   * - Corner
     - tail_code (each search)
     - gain_high_db (each window)
     - gain_step_db
     - iip3_high_dbm
     - iip3_low_dbm
     - idd_ma
   * - tt
     - 34
     - 9.54
     - 8.91
     - -2.14
     - -2.85
     - 2.371
   * - slow_hot
     - 23
     - 7.61
     - 9.59
     - -2.11
     - -2.85
     - 2.277
   * - slow_cold
     - 29
     - 11.82
     - 8.46
     - -3.29
     - -4.24
     - 2.228
   * - fast_cold
     - 48
     - 11.58
     - 8.47
     - -2.80
     - -2.98
     - 2.474

At every corner the three searches (after reset, after EN was lowered and raised, after the late EN) ended at one code, and the three high-gain windows gave one figure to the bench's two decimals. The gain step, the IIP3 and the supply current are met at every corner, the closest being the step at slow_hot (1.31 dB below its upper bound), the IIP3 at slow_cold (6.71 dB) and the current at fast_cold (26 uA under 2.5 mA, 63 uA more than before, the replica's three more units). The high-gain gain at slow_hot, 7.61 dB against 7.35 dB before, stays open (mixer:spec:conversion_gain_high). At fast_cold the search now ends at code 48 where it ended at 31, because its first trial was decided on an unsettled S before (the settled crossing lies near code 47 there), and the gain there rose by 0.99 dB. The IF common mode is unchanged at 0.725 V at slow_hot. The conversion bench took 2532 to 2677 CPU s a corner in these runs (``make -C benches/block cpu``), with all eight cores busy.

Conversion gain at slow_hot
---------------------------

The same bench on the block's schematic gives 9.24 dB at slow_hot, so the extracted wiring takes 1.79 dB. Four runs at slow_hot on the extracted netlist, each with the coupling capacitors of some nets removed from a copy, show where (one run each, pinned to one core, the figures as the bench prints them):

.. list-table::
   :header-rows: 1

   * - Capacitors removed
     - gain_high_db
     - Gained
   * - none
     - 7.45
     -
   * - on X (111 fF in all, 96 fF of it inside harmonic_gen, injection and mixing_stage extracted alone)
     - 8.33
     - 0.88 dB
   * - on IFP, IFN, PG and the shunt's inner nodes
     - 7.80
     - 0.35 dB
   * - on the LO and RF gates and the LO and RF pins
     - 7.75
     - 0.30 dB
   * - on S
     - 7.63
     - 0.18 dB

X is the main loss: its wiring capacitance divides the 2LO current with the RF pair's sources, whose impedance is large at the RF pair's small share of the tail. The block's own routing adds 15 fF of the 111 fF. Seven changes were tried at slow_hot on the extracted block (each a copy of the project with one edit of specs/mixer_2g45.toml, rebuilt and extracted):

.. list-table::
   :header-rows: 1

   * - Change
     - tail_code
     - gain_high_db
     - gain_step_db
   * - the design
     - 23
     - 7.45
     - 9.39
   * - tail replica fingers of 3 um (a higher replica density)
     - 31
     - 7.45
     - 8.71
   * - tail replica fingers of 2.5 um
     - 47
     - 6.99
     - 7.75
   * - load_res 48 kohm
     - 23
     - 7.69
     - 9.55
   * - load_res 48 kohm and replica fingers of 3 um
     - 31
     - 7.67
     - 8.85
   * - rf_pair fingers of 2 um
     - 15
     - 6.85
     - 10.75
   * - rf_pair fingers of 3 um
     - 15
     - 7.14
     - 10.28
   * - rf_pair fingers of 2 um and load_res 48 kohm
     - 15
     - 7.17
     - 10.97

A higher tail code gives no gain at slow_hot, because the RF pair's share of the tail grows with it, and a narrower RF pair lowers X and ends the search at code 15. The best, load_res at 48 kohm, gives 0.24 dB, not the 0.55 dB that the row needs, so it was not taken. A narrower RF pair with shorter rows, which would cut X's wiring, needs the mixing stage's routing redrawn (its drops sit at fixed distances from the pair's centre) and was not tried.

Convergence
-----------

``make -C benches/block convergence`` (benches/block/convergence.py) ran the conversion bench at slow_hot on the block's schematic with the settling halved and doubled, the step halved and the windows doubled, around a bench that settled 120 ns in high gain and 100 ns in low gain:

.. list-table::
   :header-rows: 1

   * - Variant
     - gain_high_db
     - gain_step_db
     - iip3_high_dbm
     - CPU s
   * - bench
     - 9.24
     - 9.58
     - -0.76
     - 279
   * - settling halved (60 and 50 ns)
     - 9.24
     - 9.58
     - -0.68
     - 260
   * - settling doubled
     - 9.24
     - 9.58
     - -1.05
     - 309
   * - step halved (1/64 of the LO period)
     - 9.12
     - 9.58
     - -0.63
     - 519
   * - windows of 1 us
     - 9.24
     - 9.58
     - -0.91
     - 455

Against a tenth of each margin on that run (0.124 dB of gain, 0.132 dB of step, 0.92 dB of IIP3) no variant moves a figure by more, the halved step coming closest with 0.12 dB of gain. The bench therefore settles 60 ns and 50 ns, the halved values, which saved 0.11 us of the 1.68 us that it simulated. The step stays at 1/32 of the LO period, which is also the least that the post script's 8 points per RF period allow (1/16 of the RF period), and the window stays at 0.5 us, the shortest in which the 2 MHz tone spacing is coherent. The margin of the gain on the extracted block is negative at slow_hot, so the schematic run stands for both.

The supply bench's settling first came from probes of 0.82 us with code 63 at tt on the schematic and at fast_cold on the extraction (build/block/probe): against the mean over the probes' last periods, a 40-period mean after 120 ns read 1.2 uA high at tt and 0.6 uA high at fast_cold, and after 80 ns 6.4 and 7.6 uA high. The signoff run above still used that 120 ns and 40 periods.

``make -C benches/block supply_convergence VIEW=extracted JOBS=4`` (benches/block/convergence.py ``--bench supply``), pinned to cores 0 to 3 on the reduced extraction of commit ca0cc69, then ran the supply bench at fast_cold around a bench of 32 points per LO period that settled 80 ns and read 40 LO periods, with each of the three halved and doubled and with the window halved and the step doubled together (one run each, one thread each). An earlier run of the same study with JOBS=6, before the step was doubled, gave the same idd_ma in every variant it shared with this one.

.. list-table::
   :header-rows: 1

   * - Variant
     - idd_ma
     - moved (uA)
     - CPU s
   * - bench (80 ns, 40 periods, 1/32 of the LO period)
     - 2.3760
     - 
     - 21.0
   * - settling halved (40 ns)
     - 2.3970
     - +21.0
     - 13.4
   * - settling doubled (160 ns)
     - 2.3675
     - -8.5
     - 32.9
   * - step halved (1/64 of the LO period)
     - 2.3760
     - 0.0
     - 40.2
   * - step doubled (1/16 of the LO period)
     - 2.3760
     - 0.0
     - 11.7
   * - window halved (20 periods)
     - 2.3784
     - +2.4
     - 18.0
   * - window doubled (80 periods)
     - 2.3729
     - -3.1
     - 26.0
   * - window halved and step doubled
     - 2.3784
     - +2.4
     - 12.4

A tenth of the margin on that run is 12.4 uA (2.5 mA less 2.376 mA). The halved settling moves idd_ma by 21.0 uA, more than that, so 80 ns is the least settling and the bench keeps it. The halved window and the doubled step move it by 2.4 and 0.0 uA, alone and together, so the committed bench reads 20 LO periods after 80 ns with 16 points per LO period (SUPPLY_COMMITTED in benches/block/convergence.py, and a test, tests/test_block_benches.py, checks that the study's copy of the deck equals benches/block/supply.sp). A step of 1/8 of the LO period was not run.

``make -C benches/block supply_extracted VIEW=extracted -j4`` with the committed deck, pinned to cores 0 to 3 on the same extraction, gave idd_ma 2.2763 (tt), 2.1832 (slow_hot), 2.1443 (slow_cold) and 2.3784 mA (fast_cold), the least margin 0.122 mA at fast_cold, each 7 to 10 uA above the signoff run's figures above, which settled 120 ns and read 40 periods.

Second methods
--------------

The gain step was computed by hand at tt with the bench load (``make -C benches/block step``, benches/block/step.py on the schematic at the searched code): RL in high gain is load_res in parallel with the 10 kohm load, the RF pair's output resistance (5.27 kohm) and the load source's (39.4 kohm), 2.875 kohm, and in low gain the shunt with the switch's 12 ohm across it gives 0.945 kohm. The ratio is 9.66 dB against 9.13 dB from the conversion bench on the same netlist, 0.53 dB apart, far inside the 6 dB that a factor of 2 would make.

The IIP3 was read at two levels 10 dB apart on the schematic at tt (``make -C benches/block iip3``, benches/block/slope.py): -3.03 dBm at -35 dBm and -0.71 dBm at -25 dBm. The fundamental rises 0.991 dB per dB, but the IM3 product rises only 2.53 dB per dB, outside the 3 +/- 0.3 that the check asks, so the check fails. On the extracted block the same pair of levels gives a slope of 2.64 (-3.55 dBm at -35 dBm against -1.81 dBm at -25 dBm). Between -25 and -15 dBm on the schematic the IM3 product rises 3.25 dB per dB, inside the bound, but the fundamental rises only 0.893 dB per dB there, so that pair is already in compression. Note that with IF tones at 4 and 6 MHz the lower IM3 product (2 MHz) falls on the tones' difference and the upper one (8 MHz) on the second harmonic of the 4 MHz tone, so any second-order product that reaches the differential output adds to the IM3 bins. Whether that is the cause was not checked. The check stays open (gisqr:bench:second_methods, tests/misses.md).

The bypass
----------

The bypass_removed fault stays a listed miss on the ratio row. One study run of the conversion bench at slow_hot on the block's schematic with the bypass card dropped (``make -C benches/block bypass``, benches/block/drop_bypass.py) gives 6.93 dB against 9.24 dB with it, so the bypass is worth 2.31 dB of conversion gain there. On the extracted block the same run gives 6.15 dB against 7.45 dB, 1.30 dB.
