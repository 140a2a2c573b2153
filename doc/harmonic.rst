Harmonic generation cell
========================

harmonic_gen holds the LO pair and everything that sets its operating point: the 6-bit tail DAC with its bit switches and a fixed base current, the bypass capacitor from S to VSS, the LO coupling network, the bias that sets the LO common mode and the DAC's reference from IBIAS, the replica LO finger, and the clocked tail comparator with its RC filter on S. Its drain X is a port, so that the harmonic bench can hold it and measure the drain current. Every part is a gisqr cell drawn from the kit's PCells, and ``gisqr/blocks/harmonic_gen.py`` places the parts in one row and routes them.

.. image:: ../build/harmonic_gen.png
   :width: 700

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - X
     - joined drains of the LO pair (the mixing stage's RF pair in the block; the bench holds it at 0.5 V)
   * - LOP, LON
     - LO inputs, on the driven plates of the 2 pF coupling capacitors
   * - IBIAS
     - 20 uA sunk into the DAC's reference unit
   * - TAIL0 ... TAIL5
     - tail code, 0 / VDD
   * - STROBE
     - comparator clock
   * - CMP_TAIL
     - comparator decision, VDD when the filtered S is above the replica's source
   * - VDD, VSS
     - supply

Parts
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Nets
   * - LO pair
     - lo_pair as signed off (2 x 20 fingers x 4 um / 0.13 um)
     - X, GP, GN, S, VSS
   * - tail DAC
     - tail_units (63 units of 4 x 5 um / 1 um) and tail_switches (switch k of 2^k units of 2 x 2 um / 0.13 um)
     - IBIAS, D0 ... D5, S, TAIL0 ... TAIL5
   * - reference and base
     - bias_mirror, a mirror of the same unit with ratio 1 : 32 : 2 on a 5 x 7 grid
     - IBIAS (diode), S (32 units, the base), PB (2 units)
   * - replica bias
     - replica_mirror (sg13_lv_pmos, 2 : 2) and replica, a LO finger of 2 x 4 um / 0.13 um between dummies, diode-connected, with replica_res (5.5 kohm) under its source
     - PB, VB, REP
   * - bypass
     - cap_cmim, 11.2 pF as bypass_cap
     - S, VSS
   * - LO coupling
     - two 2 pF cap_cmim as lo_coupling, and the 10 kohm pair of bias_res to VB
     - LOP, GP, LON, GN, VB
   * - RC filter
     - 10 kohm rppd and 0.2 pF cap_cmim
     - S, SF
   * - tail comparator
     - cmp_tail
     - SF, REP, STROBE, CMP_TAIL

The reference unit takes IBIAS, so a DAC unit carries 20 uA when its drain sits at the reference's gate voltage. The units sit at S less the switch's drop (about 0.2 V), so a unit carries about 18.4 uA (tail_switches' own sizing run at slow_hot). The tail current is the base of 32 units and 0 to 63 switched units, 0.65 to 1.82 mA at tt (table below).

The replica finger is diode-connected on VB, which is also the LO common mode through the 10 kohm bias resistors, and its source REP sits on replica_res. So REP lies one finger's gate-source voltage at 40 uA (5 uA per um) below the LO gates, while S lies the LO pair's gate-source voltage at its own current below them. The comparator tells whether the pair's gate-source voltage, with the LO on, is smaller than the replica's. As the code rises S falls, and the search finds the highest code at which S stays above REP. The replica's density therefore sets the ratio at which the search ends, and replica_res only sets the level of REP and VB.

Layout
------

The parts stand in one row with their bottoms aligned, and a channel under the row holds one Metal4 track for each net (3 um wide for S and VSS, 0.6 um for the others). Each pin drops to its net's track on its own vertical: Metal3 from the Metal2 and Metal3 pins (resistor heads, pair rails, the lines of the unit arrays), Metal1 from the rings' bottom sides, Metal5 from the bypass ring and TopMetal1 from its top plate. The comparator's pins and the tail switches' gate lines lie among their own Metal3 and Metal4, so each is lifted by a via stack to Metal5 at the first point of the pin where the stack clears the part's own metal. The channel refuses two verticals of one metal that would meet, so a clash stops the build.

Two paths carry the tail current and are drawn outside the channel. The LO pair's S rail goes up to TopMetal1 and straight across to the bypass capacitor's first top plate, 2 um wide. The tail switches stand beside the unit array, and each drain net is a Metal4 strap across the 1 um between them, in the band of its switch, with Via3 along both drain lines, because the extraction gives each via cut about 9 ohm.

Choice of the replica and the tail range
----------------------------------------

The cell's schematic was run at fixed codes at the four corners (``make -C benches/harmonic codes``, one ngspice run of 60 ns settling and 40 LO periods for each code and corner, the LO from 100 ohm at -10 dBm, X at 0.5 V). Each line gives the drain DC, the ratio and S less REP.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Drain DC (mA)
     - Ratio (%)
     - S less REP (mV)
   * - tt
     - 0
     - 0.648
     - 62.29
     - +43.4
   * - tt
     - 16
     - 0.954
     - 53.68
     - +19.4
   * - tt
     - 32
     - 1.253
     - 47.47
     - +1.0
   * - tt
     - 48
     - 1.548
     - 42.70
     - -14.2
   * - tt
     - 63
     - 1.821
     - 39.10
     - -26.5
   * - slow_hot
     - 0
     - 0.620
     - 59.31
     - +41.8
   * - slow_hot
     - 16
     - 0.912
     - 50.83
     - +17.0
   * - slow_hot
     - 32
     - 1.198
     - 44.70
     - -2.1
   * - slow_hot
     - 48
     - 1.479
     - 40.00
     - -17.8
   * - slow_hot
     - 63
     - 1.738
     - 36.45
     - -30.5
   * - slow_cold
     - 0
     - 0.597
     - 73.11
     - +44.8
   * - slow_cold
     - 16
     - 0.877
     - 63.45
     - +22.4
   * - slow_cold
     - 32
     - 1.150
     - 56.40
     - +5.1
   * - slow_cold
     - 48
     - 1.419
     - 50.91
     - -9.2
   * - slow_cold
     - 63
     - 1.667
     - 46.74
     - -20.7
   * - fast_cold
     - 0
     - 0.681
     - 64.85
     - +45.0
   * - fast_cold
     - 16
     - 1.003
     - 55.87
     - +21.9
   * - fast_cold
     - 32
     - 1.319
     - 49.38
     - +4.0
   * - fast_cold
     - 48
     - 1.630
     - 44.39
     - -10.7
   * - fast_cold
     - 63
     - 1.917
     - 40.63
     - -22.6

With a replica density of 5 uA per um the crossing of S and REP falls near code 30 at slow_hot, 33 at tt, 36 at fast_cold and 38 at slow_cold, so the search ends inside the code range at every corner with about 25 codes to spare each way. S less REP moves by about 1 mV a code. The ratio at the crossing is 45 to 55 %, and even the largest code keeps it at 36 % or more (slow_hot), against the 25 % of the specification. The largest code draws 1.82 mA at tt and 1.2 V, inside the 1.90 mA of the tail line of the supply budget. The ratio falls as the tail current rises, so the search target trades ratio for tail current, which the mixing stage turns into conversion gain. The target could move to a higher code by a lower replica density once the mixing stage asks for more current.

The preliminary study that led to these sizes used kit devices in place of the bit switches and had no comparator or filter. It gave the same crossings within two codes.

Tail comparator
---------------

.. image:: ../build/cmp_tail.png
   :width: 600

The trim controller finds the tail code by comparing the DC level of the tail node S, through a 10 kohm and 0.2 pF filter (SF), with the source of a replica LO finger (REP). Both lie 0.15 to 0.35 V above VSS. cmp_tail compares them at each rising edge of STROBE (50 MHz), and CMP is at VDD when SF is above REP.

A PMOS pair (4 fingers of 4 um by 1 um each, common centroid with a dummy at each end) with NMOS diode and cross-coupled loads amplifies SF minus REP by 2.5 to 3.0 all the time. An NMOS StrongARM latch, reset to VDD while STROBE is low, decides on the amplifier's outputs, and an inverter drives CMP. Because the input pair's bias never changes, the latch's switching reaches SF only through the pair's gate-drain overlap. A StrongARM with its PMOS pair on SF directly moved SF by up to 290 mV at each edge and decided wrong through the filter at 1 mV (one-off runs of a hand-written netlist, not kept), so the amplifier is needed. It costs 11.7 to 43.3 uA from VDD.

.. list-table:: Decision time for 1 mV (ns), ``make -C benches/comparator``
   :header-rows: 1

   * - Corner
     - CM 0.15 V
     - CM 0.35 V
     - Kickback on SF (mV)
   * - tt
     - 1.03
     - 1.21
     - 2.66
   * - slow_hot
     - 1.55
     - 1.92
     - 2.31
   * - slow_cold
     - 1.53
     - 1.99
     - 1.99
   * - fast_cold
     - 0.73
     - 0.83
     - 2.98

Decision time runs from STROBE at VDD/2 to the rising output at VDD/2. With the extracted wiring it is at most 3.75 ns (slow_cold). The kickback is the peak difference between SF and the source behind the filter over one period. About 1 mV of it comes while the latch decides and shifts the threshold by some 30 uV, and it falls to under 50 uV before the next decision. CMP returns to VSS 0.05 to 0.11 ns after STROBE falls, so the controller must sample it on or before that edge.

The input-referred offset has a sigma of 1.86 mV at tt (50 mismatch samples, ``make -C benches/comparator offset``). The input pair alone gives 0.78 mV by the kit's A_VT, and the NMOS loads and latch inputs give the rest. The latch is drawn as a mirror image about its middle, because its inner nets shift the threshold by 1 to 3 mV for each fF of imbalance, and the extracted layout's own offset is under 0.3 mV at every corner.

After a large input of the other sign the amplifier needs time to recover. 10 ns after +50 mV, an input of 1 mV is decided right at tt and 5 mV at slow_hot, where the amplifier's time constant is 3.3 ns.

The offset's 3.5 sigma (6.5 mV) is several codes of S less REP, about 1 mV a code. It moves the code that the search ends at, but not whether the search ends inside the range, which holds about 25 codes each way.

Tail search
-----------

The tail search is part of the trim controller (trim/trim_ctrl.v). It is a 6-bit successive approximation for the highest code at which CMP_TAIL is 1: each trial sets the next bit, and a decision of 0 clears it again. It runs after RESET_N is released with EN high, and again each time EN rises. At the third rising CLK edge after the release, once the release synchronizer has passed it, TAIL takes the first trial code (32) and the flags are cleared. The first decision is made 36 periods after the release, and each later trial code is held three whole periods before its decision, so the search ends 56.5 periods (1130 ns) after the release. A search that ends at code 0 or 63 raises TAIL_FAIL, which holds until the next search starts. The offset search of a later release has its ports already (OFS held at 16, OFS_HALF at 0, GAIN equal to GAIN_REQ).

.. list-table::
   :header-rows: 1

   * - Time from the rising CLK edge that sets a trial code
     - Event
   * - 0
     - TAIL takes the trial code; STROBE is low and the comparator is reset
   * - 0 to 70 ns
     - S, X, VB and REP settle from the code step (33.5 periods for the first trial code)
   * - 70 ns
     - CLK falls, STROBE rises and the comparator decides
   * - 70 ns plus the decision time
     - CMP_TAIL is valid until STROBE falls at 80 ns, where it is sampled and the next trial code is set

STROBE is CLK inverted and gated by a flop, so it runs only for the decisions. While EN is low no decision is made and TAIL keeps the last result. The Icarus testbench (``make -C trim sim``, 311 checks) drives a plant model of the comparator and holds the result for every threshold from 0 to 63, the first trial code on the third edge, the first decision 36 periods after the release, 70 ns of settling before every decision, the late-EN sequence (reset released with EN low, EN raised, then dropped and raised with a new threshold), stuck comparators at 1 and at 0 and an unknown comparator output, each of which ends at an end code with the flag. In ngspice the controller runs through d_cosim from a Verilator build that ``make -C trim`` makes with vlnggen, and tests/test_trim.py runs a short deck with a behavioural comparator at three thresholds.

The wait is set by the block's start-up. When EN rises, IBIAS charges the gates of the tail DAC, and VBRF charges both RF couplings through the gate bias resistors, so every bias node of the block starts from VSS. ``make -C benches/block startup VIEW=extracted`` ramps the supply in 10 ns with EN low, raises EN 20 ns later with TAIL at 32 and STROBE low, and gives each node's settling within 1 mV of its final value, as a mean over whole LO periods, in STROBE periods after EN rose (benches/block/startup.py). The last node is the common-mode amplifier's output PG at every corner, and the start count is that figure rounded up, plus one:

.. list-table:: Start-up after EN rises, reduced extracted block, ``make -C benches/block startup VIEW=extracted``
   :header-rows: 1

   * - Corner
     - Last node within 1 mV (periods)
     - Start count
     - Search after a supply ramp
   * - tt
     - 29.60
     - 31
     - 34
   * - slow_hot
     - 31.72
     - 33
     - 23
   * - slow_cold
     - 34.42
     - 36
     - 29
   * - fast_cold
     - 27.15
     - 29
     - 48

The controller waits 36 periods after reset and after EN rises alike, the start count at slow_cold. VBRF and the RF gates settle within 26 periods at every corner, IBIAS within 18, and SF and REP, which the comparator reads, within 24. The same run then ramps the supply in 10 ns with EN high and releases RESET_N as the supply reaches its range, and the search ends at the codes of the last column, the codes of the conversion bench's searches after reset, after EN rises again and after the late EN at each corner (doc/block.rst). RESET_N may therefore be released as soon as the supply is in its range.

Each search ends within one code of the settled crossing. ``make -C benches/block crossing VIEW=extracted`` reads SF less REP at codes 16 to 60 in steps of 4 with the LO on, 160 ns a code, and its sign changes between codes 32 and 36 at tt (+2.48 and -1.73 mV), 20 and 24 at slow_hot (+3.50 and -1.64 mV), 28 and 32 at slow_cold (+1.25 and -2.96 mV) and 44 and 48 at fast_cold (+3.47 and -0.25 mV). Linear interpolation puts the highest code with SF above REP at 34, 22, 29 and 47, against the searched 34, 23, 29 and 48. In the block X follows the mixing stage (0.70 V at fast_cold), so the crossings differ from those of harmonic_gen with X held at 0.5 V (Harmonic bench).

A code step disturbs S and REP for several periods, through the DAC's gate line IBIAS, which the steps of the unit drains kick, and through VB. ``make -C benches/block codestep VIEW=extracted`` steps the code along a search's path (0, 32, 48, 40, 36, 34, 35, each held 160 ns) and reads SF less REP 10 ns and 70 ns after each step against its mean over the last 20 ns of the code. At fast_cold the step from 32 to 48 reads 12.2 mV below the final value after 10 ns, which would decide that trial wrong, and 0.29 mV above it after 70 ns. After 70 ns every step of 16 codes or fewer is within 0.36 mV of its final value at every corner, the first step from code 0 within 0.93 mV (slow_hot). The first trial code is set during the wait, so the later trial codes only settle 70 ns.

Harmonic bench
--------------

benches/harmonic/harmonic.sp runs on signoff's extracted harmonic_gen (capacitance only, see below) at every corner of the specification. It is a command bench: ``benches/command.py`` reduces the extracted netlist, so that each group of parallel fingers is one instance with m, runs the deck on the reduced copy with one ngspice thread and runs the post script (Reduced netlists). The LO comes from 100 ohm differential through the cell's own coupling network, X is held at 0.5 V through a 0 V source, IBIAS is fed 20 uA, and the controller runs through d_cosim from reset, released at 30 ns with EN high. The search ends at 1160 ns, and the record of 40 whole LO periods starts at 1240 ns. Two further runs force the code to 0 and to 63 (B-sources between the controller and the cell's TAIL pins, switched by alterparam and reset) and record 40 periods after 60 ns. The post script reads the three records and the log, prints ratio_pct, ratio_code0_pct and ratio_code63_pct, and fails when the search ended at code 0 or 63, raised its flag or did not finish, or when a record is not a whole number of LO periods. The command fails on any ngspice error, a failed measure, a d_cosim library that did not load (as on a checkout whose controller was not built), or a record that was not written.

.. list-table:: signoff in ``.ci/run`` on commit 1e687be (reduced extracted netlist), the same figures as on the unreduced netlist at commit d410294
   :header-rows: 1

   * - Corner
     - tail_code
     - ratio_pct
     - ratio_code0_pct
     - ratio_code63_pct
   * - tt
     - 29
     - 46.64
     - 59.94
     - 37.46
   * - slow_hot
     - 27
     - 44.44
     - 56.83
     - 34.77
   * - slow_cold
     - 31
     - 54.78
     - 70.64
     - 44.91
   * - fast_cold
     - 31
     - 48.00
     - 62.71
     - 39.09

On harmonic_gen alone, with X held at 0.5 V, the harmonic_ratio row (at least 25 %) is met at every corner with 19 points to spare at slow_hot. In the whole block X carries the mixing stage's own 2LO swing, and the ratio at the LO pair's drains is lower there. The bench does not measure the block's own ratio. The search ended two to seven codes lower than the crossing of the schematic study, and every end lies well inside the range. The extraction adds capacitance only (``parasitics = "c"`` for this cell in signoff/mixer.toml). With wire resistance every finger sits on nodes of its own, so the reduction merges nothing, and the bench had not finished one corner after 17 minutes. The via resistance on the S path is therefore not in the figure.

The bench was run at tt once on the reduced and once on the unreduced extraction, with the same header and netlist (``signoff sim signoff/mixer.toml harmonic --corner tt``, then ``benches/command.py --unreduced`` on that run's header.spice and cells.spice, each pinned to one core). The search ended at code 29 in both runs, and every figure agrees far inside 0.1 %. Both runs printed the same figures to the bench's two decimals. The figures below were computed from both runs' records by a one-off script that calls ratio.py's read_record and second_harmonic, to more digits than the bench prints.

.. list-table:: Harmonic bench at tt, reduced against unreduced extraction
   :header-rows: 1

   * - Record
     - Drain DC, reduced (mA)
     - Drain DC, unreduced (mA)
     - Ratio, reduced (%)
     - Ratio, unreduced (%)
   * - search, code 29
     - 1.192280
     - 1.192280
     - 46.6432
     - 46.6432
   * - code 0
     - 0.647543
     - 0.647542
     - 59.9379
     - 59.9379
   * - code 63
     - 1.822362
     - 1.822351
     - 37.4614
     - 37.4616

The largest difference is 6e-6 of the drain DC at code 63. The reduced run took 31 s of CPU time and the unreduced one 410 s.

Convergence
~~~~~~~~~~~

``benches/harmonic/convergence.py`` runs the bench on the reduced extraction with its time step, the start of the search record, the record's length and the settling of the end-code runs each halved and doubled, one at a time. Its copy of the bench is checked against harmonic.sp, so the study fails when the deck's analyses change. At tt (``python3 benches/harmonic/convergence.py --corner tt --jobs 2`` after ``signoff extract signoff/mixer.toml harmonic_gen``) it gave:

.. list-table:: Harmonic bench at tt with one setting changed, reduced extraction
   :header-rows: 1

   * - Variant
     - Points a LO period
     - Record start (ns)
     - LO periods
     - End-code settling (ns)
     - ratio_pct
     - ratio_code0_pct
     - ratio_code63_pct
     - CPU (s)
   * - bench
     - 32
     - 540
     - 40
     - 60
     - 46.64
     - 59.94
     - 37.46
     - 33.6
   * - step halved
     - 64
     - 540
     - 40
     - 60
     - 47.31
     - 60.80
     - 37.99
     - 66.9
   * - step quartered
     - 128
     - 540
     - 40
     - 60
     - 47.48
     - 61.02
     - 38.13
     - 127.1
   * - earlier record
     - 32
     - 500
     - 40
     - 60
     - 46.56
     - 59.94
     - 37.46
     - 33.7
   * - later record
     - 32
     - 620
     - 40
     - 60
     - 46.67
     - 59.94
     - 37.46
     - 38.8
   * - shorter record
     - 32
     - 540
     - 20
     - 60
     - 46.63
     - 59.92
     - 37.42
     - 29.4
   * - longer record
     - 32
     - 540
     - 80
     - 60
     - 46.65
     - 59.96
     - 37.51
     - 36.9
   * - shorter end-code settling
     - 32
     - 540
     - 40
     - 30
     - 46.64
     - 59.86
     - 37.28
     - 31.0
   * - longer end-code settling
     - 32
     - 540
     - 40
     - 120
     - 46.64
     - 60.00
     - 37.61
     - 33.9

The search ended at code 29 in every run. The step is the only setting that moves the ratio by more than 0.2 points. Halving it raises ratio_pct by 0.67 points and quartering it by 0.84, so the bench reads about 0.9 points (1.8 %) low against the limit of fine steps, much as on the square-law pair. The margin against the row's 25 % is 21.6 points at tt and 19.4 at slow_hot, and a tenth of the smaller is 1.9 points, so the step of 1/32 of the LO period is kept. A step of 1/64 would double the bench's cost to about 67 CPU seconds a corner, which the time budget does not leave for the bench and its fault (Build and sign-off times). Halving the settling before the record and the record's length moves the ratio by at most 0.08 points, so 40 ns of settling after the search and 20 LO periods would do. The bench keeps 80 ns and 40 periods, which cost little against the search's 460 ns, and is never shortened below the halved values. Steps coarser than 1/32 were not tried.

Faults
------

``tail_bit_opened`` cuts 0.5 um out of the Metal4 strap of bit 3 in the built GDS (tests/faults/open_tail_bit.py), and lvs of harmonic_gen must fail. ``bypass_removed`` is a patch that drops the bypass capacitor, its TopMetal1 strap and its drops from the generator, in layout and netlist alike. The row holds without it. In signoff's fault run on the extracted cell the searches ended at codes 27 to 31 with 36.2 % (slow_hot) to 43.0 % (slow_cold), against 44.4 to 54.8 % with the bypass, and the schematic at slow_hot gave 31.7 % (``signoff sim`` in a patched copy). The fault is therefore not caught by the harmonic_ratio row and stays on the pending list.

S keeps the capacitance of everything else on the net without the bypass, and that capacitance is why the ratio holds. ``make -C benches/harmonic s_probe PATCHED=...`` measures the admittance of S to VSS on the extracted cell with and without the bypass. The deck biases the cell as the bench does with the LO sources at zero (X at 0.5 V, IBIAS 20 uA, LOP and LON to ground through 50 ohm, STROBE low, the TAIL pins at the search's code of that corner), adds S to the ports of a copy of the netlist and drives it with 1 A of AC current, so C = Im(1 / V(S)) / (2 pi f). The netlist without the bypass was extracted by ``signoff extract signoff/mixer.toml harmonic_gen`` in a copy of commit 41ff450 with tests/faults/bypass_removed.patch applied.

.. list-table:: Admittance of S to VSS without the LO, extracted harmonic_gen
   :header-rows: 1

   * - Corner
     - Bypass
     - C at 2.45 GHz (pF)
     - C at 250 MHz (pF)
     - Re(Y) at 2.45 GHz (mS)
   * - tt, code 29
     - placed
     - 12.96
     - 13.20
     - 23.99
   * - tt, code 29
     - removed
     - 1.69
     - 1.93
     - 23.85
   * - slow_hot, code 27
     - placed
     - 11.88
     - 12.11
     - 21.95
   * - slow_hot, code 27
     - removed
     - 1.72
     - 1.96
     - 21.84

The bypass accounts for 11.27 pF at tt and 10.16 pF at slow_hot. The kit's model gives 11.20 pF for its twelve plates at cap_typ and 10.09 pF at cap_bcs, and the extracted wiring capacitance from S to VSS falls by 66 fF without the bypass, so the probe reads the capacitor to better than 1 %. Below about 100 MHz the figure is not a capacitance, because the LO gates on VB and the reference line follow S and act back on it through the transconductances (21 pF at 10 MHz without the bypass). An operating-point sum of the extracted capacitance on S and of each device terminal's capacitance at tt without the bypass (a one-off script, not kept) gives 2.0 pF, of which the base mirror's drains hold 443 fF, the tail switches 204 fF, the units behind the closed switches with their drain wiring 797 fF, the LO pair's sources 131 fF, its two end dummies 160 fF and the wiring of S 280 fF. The tail DAC and the base mirror are about 70 % of it.

At 2.45 GHz 1.69 pF is 38.5 ohm, against 60 ohm for 1/(2 gm) of the LO pair (54 ohm with gmb) and 5.0 ohm with the bypass. The 2LO current divides between the capacitance and the admittance's real part, which is mostly the pair's own source conductance, so about |2 pi f C / Y| of it reaches X: 0.99 with the bypass, 0.74 (tt) and 0.77 (slow_hot) without it. At slow_hot this small-signal estimate predicts 34.5 % from the bench's 44.44 %, against 36.2 % in the fault run. By the same estimate the row would catch the missing bypass at slow_hot only if S kept less than about 1.0 pF, while the tail DAC and the base mirror alone put 1.4 pF on it.

Second-harmonic ratio
---------------------

The harmonic bench holds the drain node X of the LO pair at a fixed voltage through a 0 V source and writes the drain current into X over a record that follows the tail search. The record is written by ``wrdata`` after ``linearize``, so its time axis is uniform, and its length from the first to the last sample is a whole number of LO periods. The post script ``benches/harmonic/ratio.py`` takes the DC as the mean over those periods and the 2LO amplitude as twice the magnitude of the single-bin DFT at exactly 2 f_LO, which is exact for such a record. The figure is ratio_pct = 100 |I(2 f_LO)| / I(DC), printed with two decimals for each record it is given (``ratio_pct``, ``ratio_code0_pct`` and ``ratio_code63_pct``).

The script refuses a record rather than measure it when the time axis is not uniform within 1e-3 of a step or does not increase, when the record misses a whole number of LO periods by more than 1e-6 of a period, when it holds fewer than 8 samples per 2LO period, when the mean current is zero or negative, and when the file is missing, empty, garbled or holds a value that is not finite. A record that is off by e periods leaks a few e / P of every other harmonic into the 2LO bin, so the period tolerance keeps the error far below the printed resolution. The drain current is written positive into X, and a negative mean is taken as a wrong bench, never as a magnitude. The deck must therefore give its window in full precision and write its times with ``set numdgt=15``. The fixed-code study takes its record at 32 points per LO period with a maximum time step of 6.38 ps (128 points per period). The harmonic bench takes its maximum step equal to the record's step, 1/32 of the LO period (25.5 ps), as its convergence run below allows.

.. list-table::
   :header-rows: 1

   * - Run
     - By hand
     - Quasi-static (1.225 MHz)
     - At 1.225 GHz
   * - Square-law pair, 2 x 5 um / 2 um, tt
     - 1.017 %
     - 1.060 %
     - 1.112 %

The method was checked against the square law on a pair of long-channel sg13_lv_nmos (W = 5 um, L = 2 um each) at tt, with the sources at AC ground behind 100 pF, a 100 uA tail, X at 0.8 V and the gates at 0.9 V plus and minus 50 mV at 1.225 GHz (``make -C benches/squarelaw``, outside CI). For square-law devices the two drain currents add up to a 2LO amplitude of K A^2 / 4, so the ratio is K A^2 / (4 I_tail), with K = gm^2 / (4 Id) of one device from the operating point without LO (0.407 mA/V2 at an overdrive of 0.35 V). The bench reads 9.3 % above the hand value. The quasi-static run of the same deck reads 4.3 % above it. That part is what remains of two opposite errors of the square law, which reads low toward moderate inversion and high under mobility reduction. The rest of the difference at 1.225 GHz is a current from the devices' drain charge, in quadrature with the conduction current. Channel-length modulation and the body effect do not enter, because X is held and S carries no LO swing. The check is tight enough to catch a factor of 2 in the script, but only in strong inversion. In a one-off run of the same deck at W = 20 um (an overdrive of 0.18 V) the bench read 1.62 times the hand value.

