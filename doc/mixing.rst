Mixing stage
============

The mixing stage takes the 2LO current that harmonic_gen makes at X and turns it, with the RF, into the IF. Four cells make it: injection, the source that feeds most of the tail current into X so that the RF pair runs on a small share of it; bias, which sets the RF gate bias from a replica and the IF common-mode reference; cm_amp, the common-mode amplifier; and mixing_stage, which holds the RF pair, the IF loads with their PMOS current sources, the low-gain shunt with its switch, the RF coupling, the gate bias resistors, bias and cm_amp in one row over a routing channel. Every cell is drawn from the kit's PCells by gisqr primitives, and every cell below passes drc, lvs and pex in ``signoff run`` and both own checks (``make check-guards``, ``make check-antenna``). The pictures are the ``build/CELL.png`` files that ``make`` writes. The whole block, with the conversion and supply benches under signoff, is the next stage (gisqr:cell:harmonic_mixer, gisqr:bench:conversion, gisqr:bench:supply in signoff/pending), so every figure on this page comes from a schematic run, except the RF core's extraction study.

.. image:: ../build/mixing_stage.png
   :width: 700

Ports
-----

.. list-table:: mixing_stage, 477.02 x 86.74 um
   :header-rows: 1

   * - Port
     - Function
   * - X
     - joined sources of the RF pair, to harmonic_gen's X and injection's X
   * - RFP, RFN
     - RF inputs, on the driven plates of the two 4 pF rf_coupling capacitors
   * - IFP, IFN
     - IF outputs
   * - IBIAS
     - 20 uA bias input, the reference of bias and cm_amp (the block shares one IBIAS with harmonic_gen)
   * - GAIN
     - VDD for high gain, VSS for low gain (the inverter in the cell makes GAIN_LOW for gain_switch)
   * - VDD, VSS
     - supply

Parts
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Nets
   * - RF pair
     - rf_pair as signed off (2 x 32 fingers x 4 um / 0.13 um, sources joined)
     - RGP, RGN, IFN, IFP, X, VSS
   * - RF coupling
     - two rf_coupling (4.0 pF each)
     - RFP to RGP, RFN to RGN
   * - gate bias
     - bias_res (2.5 kohm per gate) from RGP and RGN to VBRF
     - RGP, RGN, VBRF
   * - load sources
     - load_sources, sg13_lv_pmos 2 x 48 fingers x 8 um / 1 um, common centroid, gates and sources joined
     - IFP, IFN, PG, VDD
   * - IF loads
     - load_res, 31.996 kohm per side (8 segments of 1 um x 15.295 um), centre tap CM
     - IFP, IFN, CM
   * - low-gain shunt
     - shunt_res (1.399 kohm per side, 2 segments of 1 um x 2.45 um) and gain_switch as signed off
     - IFP, SHP, SHN, IFN, GAIN_LOW
   * - inverter
     - GAIN to GAIN_LOW, the size of gain_switch's own inverter
     - GAIN, GAIN_LOW
   * - common-mode amplifier
     - cm_amp
     - CM, VREF, PG, IFP, IFN, IBIAS
   * - bias
     - bias
     - IBIAS, VBRF, VREF

The parts stand in one row with their bottoms aligned, bias_res above the RF pair and bias above the load sources. A channel under the row holds one Metal4 track a net (3 um wide for X and VSS), and each pin drops to its track on its own vertical, as in harmonic_gen. The RF gates leave the pair on Metal3 to a pad stack and reach their coupling plates on TopMetal1, and the bias resistors' ends reach the same pads on Metal4. The RF pair's drains drop at equal distances from its centre, and the IFP and IFN tracks are drawn to one length, so both outputs carry the same wiring.

Injection source
----------------

.. image:: ../build/injection.png
   :width: 700

.. list-table:: injection, 128.03 x 31.27 um
   :header-rows: 1

   * - Port
     - Function
   * - IBIAS
     - the 20 uA reference's gate line (the same IBIAS as harmonic_gen's DAC)
   * - TAIL0 ... TAIL5
     - tail code, the same pins as harmonic_gen's
   * - X
     - the mirror's output into X
   * - VDD, VSS
     - supply

The tail is a base of 32 units and 0 to 63 switched units of harmonic_gen's DAC, so 1/32 of it is one unit plus code / 32 of a unit. The reference DAC copies this from IBIAS: a base device of 4 fingers of 5 um by 1 um (one DAC unit), bit 5 of 4 such fingers, bit 4 of 2 and bit 3 of 1, in a common-centroid row between dummies, and bits 2, 1 and 0 as single fingers of 3, 1.7 and 0.9 um at 1 um, each in a row of its own. Each bit's drain reaches IINJ through an NMOS switch (2 fingers of 1 um by 0.13 um) whose gate is its TAIL pin. The bits below 5 um are wider than their binary share (0.6, 0.34 and 0.18 of a finger rather than 0.5, 0.25 and 0.125), because a narrow finger carries less current per um. IINJ is the diode of inj_mirror, whose 24 output units (2 fingers of 1 um by 0.25 um each) source 24 / 32 = 0.75 of the tail current into X, nominally.

The share that the source gives, with X held at 0.5 V and the tail drawn by harmonic_gen at the same code (``make -C benches/mixing share``, benches/mixing/share.sp, one operating point a line):

.. list-table:: Injection share (injection current into X over the tail current)
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 32
     - Code 63
   * - tt
     - 0.913 (0.626 mA tail)
     - 0.867 (1.215 mA)
     - 0.841 (1.767 mA)
   * - slow_hot
     - 0.845 (0.600 mA)
     - 0.798 (1.160 mA)
     - 0.771 (1.679 mA)
   * - slow_cold
     - 0.836 (0.572 mA)
     - 0.790 (1.106 mA)
     - 0.760 (1.608 mA)
   * - fast_cold
     - 0.985 (0.658 mA)
     - 0.938 (1.278 mA)
     - 0.915 (1.861 mA)

The share lies above the nominal 0.75 everywhere, for two reasons that both follow the corner. The tail units work with their drains at S, about 0.2 V, and carry 0.86 to 0.94 of what a diode-connected unit carries (doc/primitives.rst, Operating points), while the reference devices' drains sit at the mirror's diode, 0.5 to 0.7 V below VDD, where they carry more than a unit in the tail. The mirror's short output devices (0.25 um) see VDD - X across them against the diode's Vsg, and their output current rises with it, most at fast_cold (1.32 V). The share falls as the code rises, because the reference's drain voltage stays while the tail's units move with S. The search ends at codes 23 to 31 on the schematic (below), where the share is 0.80 to 0.94.

The share spread is a weakness of this source. At fast_cold and code 0 the RF pair keeps 1.5 % of the tail (about 10 uA), and the mirror's ratio has a random spread of 2.2 % (1 sigma) at 28 uA of reference (``make -C benches/mismatch mirror_mc``, below), so a mismatch sample can take the RF pair's current to zero at the lowest codes. At the codes where the search ends the RF pair keeps 6 to 20 % of the tail. A cascode of the reference devices, which would hold their drains, was tried in a probe and has no headroom at 1.08 V. This is listed in tests/misses.md and in signoff/pending (gisqr:case:injection_share).

inj_mirror itself was changed for this stage from units of 2 fingers of 8 um by 1 um to 2 fingers of 1 um by 0.25 um, because its drain capacitance at X divides the 2LO current with the RF pair's sources (Choices, below). The smaller devices match worse. The 200-sample Monte Carlo of the mirror at tt (``make -C benches/mismatch mirror_mc``, seed 20251) now gives a ratio spread of 1.66 % at 59 uA and 2.20 % at 28 uA, against hand values from the kit's A_VT, current factor and size draws of 1.74 % and 2.25 %. doc/primitives.rst gives the table.

RF bias and common-mode reference
---------------------------------

.. image:: ../build/bias.png
   :width: 600

.. list-table:: bias, 103.66 x 29.06 um
   :header-rows: 1

   * - Port
     - Function
   * - IBIAS
     - 20 uA reference's gate line
   * - VBRF
     - RF gate bias, to bias_res's centre
   * - VREF
     - the common-mode amplifier's reference
   * - VDD, VSS
     - supply

An NMOS unit of the DAC's size (4 fingers of 5 um by 1 um) on IBIAS sinks about 20 uA from a PMOS mirror (1 : 4 : 1, 2 fingers of 4 um by 1 um a unit). The output of four units feeds the replica: 32 RF fingers (4 um by 0.13 um, the RF pair's finger), diode-connected on VBRF, with their source on x_res (6.25 kohm, 4 segments of 1 um x 5.81 um). With the replica at the RF pair's current density, X sits at the replica's source, 80 uA x 6.25 kohm = 0.5 V. The other output feeds ref_res (37.5 kohm, 10 segments of 1 um x 14.325 um), which gives VREF = 0.75 V at 20 uA. The replica ran at one unit over 25 kohm, with 10 kohm gate bias resistors, until the tail search after EN rose was found to decide before VBRF had settled (doc/harmonic.rst, Tail search). Four units over a quarter of the resistance give the same levels from a node of a quarter of the impedance, and VBRF, with both RF couplings on it, now settles within 26 STROBE periods after EN rises at every corner. The study, the operating-point table and the sizing runs below were run with the earlier replica and resistors.

The levels that the study reads (means over its whole run) are not these, and the plan's "near 0.5 V at every corner" for X and 0.75 V for the outputs do not hold:

.. list-table:: X and IF common mode, ``make -C benches/mixing study``, and the bias currents from the operating point at the study's code, ``make -C benches/mixing op``
   :header-rows: 1

   * - Corner
     - X (V)
     - IF common mode (V)
     - replica current (uA)
     - ref_res current (uA)
     - VDD - VBRF (V)
   * - tt
     - 0.566
     - 0.874
     - 22.0
     - 23.3
     - 0.212
   * - slow_hot
     - 0.439
     - 0.727
     - 19.4
     - 21.2
     - 0.199
   * - slow_cold
     - 0.444
     - 0.814
     - 16.3
     - 19.9
     - 0.118
   * - fast_cold
     - 0.713
     - 1.041
     - 24.6
     - 25.5
     - 0.209

The unit's drain sits at the PMOS diode's gate, 0.43 to 0.74 V, while the IBIAS reference that it copies is a diode at 0.29 to 0.37 V, so it carries 20.9 to 26.6 uA rather than 20 uA, and ref_res follows the resistor corner (res_wcs at the cold corners, res_bcs at slow_hot). VREF is therefore 0.73 to 1.04 V. The RF gates sit about one RF gate-source voltage above X, near 1 V, which leaves the PMOS that feeds the replica 0.12 to 0.21 V, under its vdss of 0.20 to 0.26 V at every corner: it works in triode (margin -0.007 V at fast_cold to -0.079 V at slow_cold in the op table below), and at slow_cold it gives the replica only 16.3 uA. X then lies near x_res times that current, which puts it at 0.44 V at the slow corners. At fast_cold the RF pair runs at a lower current density than the replica (0.43 against 0.77 uA per um), so X sits above the replica's source, at 0.71 V.

At slow_hot, where the gain row is closest, a lower X gives more gain (Choices), and the IF common mode of 0.73 V costs 0.1 to 0.3 dB against the best ideal references tried (0.76 and 0.81 V). At slow_cold the IF common mode of 0.81 V leaves a load source 39 mV of drain margin at the largest swing (Drain-source margin). One attempt at the replica's source was run in the sizing runs (``bias_pmos_4x``, ``bias_pmos_4x_22k``, ``bias_pmos_4x_20k``): the bias cell's three PMOS four times as wide (8 fingers of 4 um by 1 um), for a lower vdss, with x_res at 25, 22 and 20 kohm. With 20 kohm X lies at 0.41 to 0.63 V over the corners (0.511 V at tt) and the gain at slow_hot rises to 9.58 dB, but VREF, which the same mirror feeds, rises with it to IF levels of 0.80 to 1.11 V, and the IIP3 at slow_cold falls to -7.42 dBm (-2.73 dBm in the design), 2.6 dB from its row. The wider mirror was not taken, because it needs a VREF of its own first; whether the replica's PMOS is in saturation in those runs was not printed by them.

The design is kept for this stage, and both levels stay open in signoff/pending (gisqr:case:x_level, gisqr:case:if_common_mode) and in tests/misses.md: a VBRF source with headroom needs either a lower X, which the LO pair's drain margin at slow_cold does not allow, or a PMOS source with a vdss near 0.1 V.

Common-mode amplifier
---------------------

.. image:: ../build/cm_amp.png
   :width: 600

.. list-table:: cm_amp, 88.11 x 35.49 um
   :header-rows: 1

   * - Port
     - Function
   * - CM
     - the loads' centre tap (sensed by a gate, so it carries no DC)
   * - VREF
     - the reference from bias
   * - PG
     - output, the gates of the load sources
   * - IFP, IFN
     - the Miller capacitors' far plates
   * - IBIAS
     - the tail's gate line
   * - VDD, VSS
     - supply

A five-transistor amplifier: an NMOS pair (2 fingers of 2 um by 1 um a side, common centroid, dummies) with CM on the diode side and VREF on the output side, a PMOS mirror load (2 fingers of 2 um by 1 um a device) and a tail finger of 5 um by 1 um on IBIAS, about 5 uA. If the outputs rise, CM rises, PG rises and the load sources give less current, so the loop is negative. Two 0.3 pF cap_cmim from PG to IFP and IFN split the loop's poles. The loop was broken at the amplifier's CM input (benches/mixing/break_loop.py moves the pair's CM gate onto a new net CMIN inside a copy of mixing_stage's netlist, with 1 GH from CM to CMIN for the operating point and 1 F from CMIN to an AC source), and the loop gain is -v(CM) / v(CMIN) (``make -C benches/mixing loop``, benches/mixing/loop.sp, on the schematic with harmonic_gen and injection at the study's code, the LO and RF sources' resistances in place, and the IF loads of the study):

.. list-table:: Common-mode loop gain
   :header-rows: 1

   * - Corner
     - Mode
     - DC gain (dB)
     - Unity-gain frequency (MHz)
     - Phase margin (degrees)
   * - tt
     - high
     - 50.5
     - 6.94
     - 76.7
   * - tt
     - low
     - 50.5
     - 6.92
     - 76.1
   * - slow_hot
     - high
     - 48.8
     - 5.71
     - 77.7
   * - slow_hot
     - low
     - 48.8
     - 5.70
     - 77.2
   * - slow_cold
     - high
     - 52.3
     - 7.49
     - 77.4
   * - slow_cold
     - low
     - 52.3
     - 7.48
     - 76.9
   * - fast_cold
     - high
     - 52.0
     - 8.73
     - 75.0
   * - fast_cold
     - low
     - 52.0
     - 8.70
     - 74.3

The phase margin is 74 to 78 degrees against the 45 degrees asked, in both modes at every corner. The shunt lies between the outputs, so the common mode does not see it, and the two modes differ by under 1 degree.

The study
---------

The study runs harmonic_gen, injection and mixing_stage together on their schematics (``make -C benches/mixing study``, benches/mixing/study.sp, one ngspice run with one thread a corner). The trim controller runs in the loop through d_cosim and searches the tail code after reset is released at 30 ns; the search ends at 1160 ns. The LO comes from 100 ohm differential at -10 dBm and the RF from 100 ohm differential through term_res and the RF coupling, two tones at 2.454 and 2.456 GHz (2LO + 4 MHz and + 6 MHz), -25 dBm each at the pins. Each IF output has 10 kohm || 1 pF. High gain is requested until 1.78 us, and each mode is read in a coherent 0.5 us window (from 1.28 and 1.88 us), with a step of 1/32 of the LO period. The figures of this page were run with the controller's earlier timing, whose search ended near 460 ns, with windows from 0.58 and 1.18 us. benches/mixing/conversion.py takes the FFT of each window: the gain from the IF tones at 4 and 6 MHz against the RF tones at the pins, the IIP3 from the IM3 products at 2 and 8 MHz, and the step from the two modes; it refuses a run whose intercept is less than 10 dB above the input power.

.. list-table:: Conversion, ``make -C benches/mixing study``, with the margin against each row of the specification
   :header-rows: 1

   * - Corner
     - Tail code
     - Gain, high (dB)
     - Gain, low (dB)
     - Step (dB)
     - IIP3, high (dBm)
     - IIP3, low (dBm)
   * - tt
     - 31
     - 10.69 (+2.69)
     - 1.56
     - 9.13 (+1.77)
     - -0.71 (+9.29)
     - -3.73
   * - slow_hot
     - 23
     - 9.24 (+1.24)
     - -0.34
     - 9.58 (+1.32)
     - -0.76 (+9.24)
     - -3.69
   * - slow_cold
     - 27
     - 12.68 (+4.68)
     - 4.18
     - 8.50 (+1.60)
     - -2.72 (+7.28)
     - -4.02
   * - fast_cold
     - 31
     - 11.68 (+3.68)
     - 2.36
     - 9.32 (+1.58)
     - -2.09 (+7.91)
     - -4.29

The rows are at least 8 dB of gain in high gain, a step of 6.9 to 10.9 dB and an IIP3 of at least -10 dBm in high gain, and the margin of the step is its distance to the nearer bound. The worst gain is slow_hot with 1.24 dB to spare, the worst step slow_hot (1.32 dB under the upper bound) and the worst IIP3 slow_cold (7.28 dB). The search ended at codes 31, 23, 27 and 31 on the schematic, where the harmonic bench's search on the extracted harmonic_gen ended at 29, 27, 31 and 30 (doc/harmonic.rst). The sizing runs below hold the code at the extracted bench's value and give the same gains within 0.11 dB at each corner (the run ``design``: 10.58, 9.25, 12.66 and 11.65 dB). These are schematic figures of the mixing stage: the block's extracted netlist, its conversion bench and its rows under signoff are not built (gisqr:bench:conversion).

Choices
-------

Each choice below comes from the sizing runs of benches/mixing/sizing.toml (``python benches/mixing/sizing.py --jobs 2 [names]``, runs in build/mixing/sizing). A run is the design as chosen (``DESIGN`` in sizing.py) with the keys of its line changed, on the schematic cells harmonic_gen, rf_pair, rf_coupling, bias_res, term_res and gain_switch with the rest of the stage written out as kit devices, the tail code held at the value where the extracted harmonic bench's search ended, 200 ns of settling and one 0.5 us window, the test conditions of the study. Every figure in the tables is a line that the command prints, at slow_hot unless the table names another corner.

**The injection device.** With 1 : 24 from a 2-finger reference, the mirror's finger size sets its capacitance at X:

.. list-table::
   :header-rows: 1

   * - Run
     - Mirror units
     - Share
     - Gain (dB)
     - IIP3 (dBm)
   * - mirror_8u_1u
     - 2 x 8 um / 1 um
     - 0.900
     - 8.35
     - -3.02
   * - mirror_4u_05u
     - 2 x 4 um / 0.5 um
     - 0.896
     - 8.88
     - -2.52
   * - mirror_2u_025u
     - 2 x 2 um / 0.25 um
     - 0.884
     - 9.01
     - -2.12
   * - design
     - 2 x 1 um / 0.25 um
     - 0.823
     - 9.25
     - -0.51
   * - ideal_075
     - an ideal source at 0.75 of the nominal tail
     - 0.828
     - 9.83
     - -0.67
   * - ideal_082
     - an ideal source at 0.82 of the nominal tail
     - 0.904
     - 9.62
     - -2.08

At the same share of 0.82 the ideal source gives 0.58 dB more than the drawn mirror (ideal_075 against design), which is the 2LO current that the mirror's drain capacitance takes from the RF pair's sources. The 8 um by 1 um units of the signed-off inj_mirror cost 0.9 dB more than that (mirror_8u_1u). Of the sizes run, the smallest unit gave the most gain and was taken, 1 um by 0.25 um. Smaller units were not run, because the reference's match falls with its area (2.2 % of ratio spread at 28 uA already, Injection source).

**The injection share.** The ratio sets the share, and the share trades gain at slow_hot against the RF pair's current at fast_cold:

.. list-table::
   :header-rows: 1

   * - Run
     - Ratio
     - slow_hot share, gain (dB), IIP3 (dBm)
     - fast_cold share, gain (dB), IIP3 (dBm)
   * - ratio_20
     - 1 : 20
     - 0.689, 7.98, +4.29
     - 0.766, 11.52, +0.16
   * - ratio_22
     - 1 : 22
     - 0.756, 8.73, +3.18
     - 0.840, 11.94, -1.86
   * - design
     - 1 : 24
     - 0.823, 9.25, -0.51
     - 0.913, 11.65, -2.71
   * - ratio_26
     - 1 : 26
     - 0.888, 9.26, -2.03
     - 0.980, 9.39, -4.06

The gain at slow_hot rises with the share up to 1 : 24 and then stays, while at fast_cold 1 : 26 leaves the RF pair 2 % of the tail and loses 2.3 dB. 1 : 24, the plan's ratio, was kept: it gives 0.5 dB more at slow_hot than 1 : 22 with the RF pair keeping 9 % of the tail at fast_cold.

**The load and its sources.** The load's value and the PMOS sources' output resistance lie in parallel with the 10 kohm bench load:

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Gain (dB)
     - IIP3 (dBm)
   * - load_16k
     - 16 kohm per side
     - 8.53
     - -0.89
   * - load_24k
     - 24 kohm per side
     - 9.00
     - -0.64
   * - design
     - 32 kohm per side, sources 2 x 384 um / 1 um (48 fingers of 8 um)
     - 9.25
     - -0.51
   * - sources_96u
     - sources 2 x 96 um / 0.25 um
     - 8.39
     - -1.17
   * - sources_192u
     - sources 2 x 192 um / 0.5 um
     - 8.96
     - -0.78
   * - sources_768u
     - sources 2 x 768 um / 2 um
     - 9.40
     - -0.38

Doubling the load from 16 to 32 kohm gives 0.7 dB, because the 10 kohm bench load and the RF pair's output resistance take over. The sources gain 0.15 dB from 384 um by 1 um to 768 um by 2 um for four times their gate area (768 against 3072 um2 for the two devices), which was not taken. The sources carry 159 to 179 uA a side at the study's codes (the RF pair's current and the 10 kohm load's), with 0.27 to 0.35 V across them at the operating point.

**The X level and the RF pair's current density.** A fixed RF gate bias in place of the replica moves X:

.. list-table::
   :header-rows: 1

   * - Run
     - RF gate bias
     - X (V)
     - Gain (dB)
     - IIP3 (dBm)
   * - design
     - replica
     - 0.423
     - 9.25
     - -0.51
   * - gate_090
     - 0.90 V
     - 0.438
     - 9.18
     - -0.31
   * - gate_095
     - 0.95 V
     - 0.478
     - 8.91
     - +0.11
   * - gate_100
     - 1.00 V
     - 0.518
     - 8.55
     - -0.19

A lower X gives the RF pair more drain-source voltage and more gain at slow_hot, about 0.7 dB from 0.52 to 0.42 V, while the LO pair below X needs its own drain margin at slow_cold (Drain-source margin). The replica's level was kept. The RF pair runs at 0.43 to 0.76 uA per um at the study's codes (55 to 97 uA a side on 128 um), near weak inversion with gm/ID of 23 to 30 per volt (op table), which is where dgm/dID and the gain are largest for its current. Longer RF devices gave less: 8.94 dB at 0.2 um and 8.63 dB at 0.26 um (``rf_020u``, ``rf_026u``, the RF pair written out as kit devices of 128 um a side) against 9.25 dB at 0.13 um, so the pair stays at 0.13 um.

**The tail current.** More tail current buys no gain: codes 35 and 40 at slow_hot gave 9.23 and 9.18 dB (``code_35``, ``code_40``) against 9.25 dB at code 27, with more IIP3 (+0.99 and +2.08 dBm). The replica density of the tail search (5 uA per um, doc/harmonic.rst) is therefore kept.

**The IF common mode.** An ideal VREF in place of ref_res (``cm_070`` to ``cm_085``) gave 9.11, 9.37, 9.55 and 8.91 dB for IF levels of 0.71, 0.76, 0.81 and 0.89 V, with IIP3 falling from -0.18 to -7.06 dBm. The drawn reference puts the level at 0.73 V at slow_hot, 0.1 to 0.3 dB under the best. A 40 kohm ref_res (``ref_res_40k``), which raises VREF by 6.7 %, was run at the four corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - design: IF level (V), gain (dB), IIP3 (dBm)
     - ref_res_40k: IF level (V), gain (dB), IIP3 (dBm)
   * - tt
     - 0.878, 10.58, -1.56
     - 0.925, 10.72, -2.73
   * - slow_hot
     - 0.731, 9.25, -0.51
     - 0.773, 9.45, -1.35
   * - slow_cold
     - 0.817, 12.66, -2.73
     - 0.858, 12.47, -5.58
   * - fast_cold
     - 1.045, 11.65, -2.71
     - 1.092, 11.56, -4.74

It gives 0.2 dB at slow_hot and costs 2.9 dB of IIP3 at slow_cold and 2.0 dB at fast_cold, where the load sources' headroom closes, so 37.5 kohm was kept.

**The low-gain shunt.** shunt_res was sized for the step with the 32 kohm loads. Each step below is the design's high gain (run ``design``) less the run's low gain, at the four corners:

.. list-table:: Gain step (dB)
   :header-rows: 1

   * - Shunt per side
     - Run
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - 1.2 kohm
     - shunt_12k_low
     - 10.13
     - 10.20
     - 9.12
     - 10.26
   * - 1.3 kohm
     - shunt_13k_low
     - 9.65
     - 9.72
     - 8.66
     - 9.77
   * - 1.4 kohm
     - design_low
     - 9.23
     - 9.30
     - 8.27
     - 9.34

1.4 kohm leaves the most room to both bounds of 6.9 to 10.9 dB (1.37 dB to the lower bound at slow_cold), where 1.3 kohm leaves 1.13 dB to the upper one. In the study, with the search's codes, it gives 8.50 to 9.58 dB.

Drain-source margin
-------------------

The plan's headroom check runs at slow_cold with the largest code (63) in high gain, at the instant of the largest IF swing of the IIP3 run (``make -C benches/mixing margin``, benches/mixing/margin.sp and margin.py). A first run records the differential IF over 0.6 us with the two tones at -25 dBm, the time of the largest swing after 100 ns is found (540.3 ns), and a second run stops at that instant and shows vds and vdss of every MOS. The margin is the magnitude of vds less that of vdss. Dummies (drain and source on one net) are left out, and the switches and the clocked comparator (names with switch, inverter or comparator) are printed but not counted in the least margin, because they work in triode or are off by design.

.. list-table:: vds less vdsat at slow_cold, code 63, largest IF swing (V)
   :header-rows: 1

   * - Device
     - Margin
   * - LO pair, each side
     - +0.082, -0.002
   * - tail DAC units, every bit
     - +0.101
   * - harmonic_gen's reference and base mirror
     - +0.266, +0.108, +0.327
   * - harmonic_gen's replica mirror output
     - +0.054
   * - injection mirror, diode and output
     - +0.529, +0.389
   * - injection reference devices
     - +0.125 to +0.152
   * - RF pair, each side
     - +0.417, +0.201
   * - load sources, each side
     - +0.250, +0.039
   * - cm_amp pair, each side
     - +0.065, +0.044
   * - cm_amp load, diode and output; tail
     - +0.399, +0.420; +0.288
   * - bias unit; PMOS diode; VBRF and VREF outputs; replica
     - +0.327; +0.451; -0.079, +0.069; +0.425

The least margin is the PMOS that feeds the replica, -0.079 V, which is in triode at the operating point too (RF bias, above). Of the devices that carry the signal the LO pair's conducting side reaches its vdsat at the peak of its own drive (-0.002 V), where the 2LO current is made, and the load source on the rising output keeps 39 mV. Both cm_amp inputs keep 44 to 65 mV. The run's file build/mixing/margin/margin.txt holds every device's line.

Operating point of every device
-------------------------------

The table is the operating point of every MOS at the four corners at the code where the study's search ended (31, 23, 27, 31), in high gain, with the LO and RF sources at DC (``make -C benches/mixing op``: margin.py --op on the same deck with the study's code). Dummies are left out; a switch is marked. Names are ngspice's, under harmonic_gen (xhg), injection (xinj) and mixing_stage (xms). ngspice shows the PMOS voltages as magnitudes. The table is written by ``make -C benches/mixing op_table``.

.. include:: mixing_op.inc

Gain against I2 RL
------------------

The RF pair works as a current-steering mixer on the 2LO current I2 that X carries: with a small RF voltage vrf across its gates, the IF current is (dgm/dID) I2 vrf / 2 per side, so the conversion gain into a differential load of 2 RL is I2 RL (dgm/dID) / 4 with I2 the 2LO amplitude. ``make -C benches/mixing gaincheck`` checks the study's gain against this at tt, on one run (benches/mixing/gaincheck.sp and gaincheck.py): the operating point, an AC run that gives RL as half the differential IF impedance at 5 MHz, and the transient at the study's code, whose FFT gives the gain and, at 2LO, the amplitude of the RF pair's source current. dgm/dID comes from a DC sweep of one RF device at the stage's drain and source voltages. The same transient saves the channel current and gm of both RF devices and the RF voltage at the gates, so the check is made three ways:

.. list-table:: Gain check at tt, code 31, high gain, ``make -C benches/mixing gaincheck``
   :header-rows: 1

   * - Figure
     - Value
   * - RL, half the differential IF impedance at 5 MHz
     - 2708 ohm
   * - RF device current and gm/ID at the operating point
     - 80.25 uA, 24.89 per V
   * - dgm/dID at that current
     - 21.71 per V
   * - I2 of the current out of the stage's X port
     - 0.3414 mA
   * - I2 of the two devices' channel current
     - 0.2597 mA
   * - RF swing at the gates over that at the pins
     - 0.9702
   * - 2LO amplitude of the devices' mean gm
     - 2.634 mS
   * - measured gain (the run's FFT)
     - 10.67 dB
   * - I2 RL (dgm/dID) / 4, with the port's I2
     - 14.01 dB (3.34 dB high)
   * - I2 RL (dgm/dID) / 4, with the channel's I2 and the gates' swing
     - 11.37 dB (0.70 dB high)
   * - RL G2 / 2 with the 2LO amplitude G2 of gm and the gates' swing
     - 10.78 dB (0.11 dB high)

The current out of the X port holds, besides the channel current, the displacement current of the RF pair's source junctions and gate-source capacitance at 2LO, which takes no part in the mixing: the port's 2LO amplitude is 31 % above the channel's, and with the rest of the formula it reads the gain 3.3 dB high. With the channel's I2 and the 3 % loss of the RF coupling, the hand formula lies 0.7 dB above the run. The rest is the formula's small-signal slope: the channel current swings by 0.26 mA (its 2LO amplitude) about a mean near 0.20 mA (0.16 mA at the operating point without the LO), into moderate inversion where dgm/dID falls, and the 2LO part of the simulated gm itself, which carries that, puts the prediction 0.11 dB above the run. A factor of 2 in the measured gain (6 dB) would show in each of the three. The gain the study reports at tt (10.69 dB) matches this run's own 10.67 dB.

RF core with and without wire resistance
----------------------------------------

The block is extracted with capacitance only, so the cost of wire resistance is bounded on the RF core: lo_pair, rf_pair and load_res extracted by ``signoff extract`` with parasitics "rc" (as signoff/mixer.toml extracts them) and with "c" (benches/mixing/core_c.toml), each in the same deck with ideal tail, bypass, injection (0.85 of the tail, as the study found at tt), ideal load currents and the centre tap held at 0.75 V, at tt and -25 dBm (``make -C benches/mixing core``, benches/mixing/core.sp). The gain was 10.25 dB with wire resistance and 10.12 dB without. Wire resistance in these three cells therefore moves the gain by 0.13 dB, upwards, which is within what the extraction's own node splitting can move; it does not hide a loss at the level of the rows' margins. The rest of the block's wiring is not in this bound.

Where the gain goes
-------------------

The plan's probe with ideal loads and ideal sources gave about 10 dB at slow_hot. The sizing runs at slow_hot account for the drawn stage as follows, each a difference between two runs of this page: the injection mirror's capacitance at X costs 0.58 dB (ideal_075 against design); the PMOS load sources of 384 um by 1 um cost 0.15 dB against four times their area (sources_768u) and their cost against ideal sources was not run in this design; the drawn VREF costs 0.1 to 0.3 dB against the best ideal reference (cm_075, cm_080); the replica's X costs nothing against the fixed gate biases tried. The RF coupling, the term_res termination, the gate bias resistors and the real gain switch are in every run. The extraction's capacitance and the block's wiring are not, and they come with the block (gisqr:cell:harmonic_mixer).
