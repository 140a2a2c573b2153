Passive primitives and the gain switch
======================================

The mixer's loads, shunt, gate bias and RF termination are rppd resistors, its bypass and couplings are cap_cmim capacitors, and its gain step is a transmission gate. Each is drawn from the kit's SG13_dev PCells by a gisqr primitive that writes the netlist with the layout. The pictures are the ``build/CELL.png`` files that ``make`` writes, and every cell below passes drc, lvs and pex in ``signoff run`` and both own checks. Magic's extraction in signoff recognises the kit's rppd and cap_cmim as drawn by the PCells, so no cell needs a stand-in extractor.

Resistors
---------

.. image:: ../build/load_res.png
   :width: 600

A resistor is a row of equal straight segments of the kit's rppd PCell (no bends), joined in series by metal, with a dummy segment at each end of the row and a substrate ring (P+ tie) around it. The ring ties the body terminal of every segment, which is the port ``SUB``. Neighbouring segments stand 0.36 um apart, twice the pSD enclosure of the body, so that the implant and salicide block of the segments abut and merge. With ``branches=2`` the row holds a matched pair whose segments alternate, ABBA for ``common_centroid`` and ABAB for ``interdigitated``.

Neighbouring heads are joined by a Metal1 bridge at the head. Heads further apart, which are found in the interleaved pairs, are joined by a Metal2 track beyond the heads that Metal1 stubs reach, so that no link runs over another segment's head. The dummies' heads are strapped to the ring in Metal1. The ports are labelled on Metal2 over the end heads.

The segment length follows from the value with the kit's own model. The rppd subcircuit passes a width ``w + 6 nm`` to its r3_cmc model, which adds its own width offset ``xw`` of 6 nm, and it gives each end a resistance of ``rzspec / w`` with rzspec 35 ohm um. So one segment of drawn width w and body length l is

    R = rsh l / (w + 12 nm) + 2 rzspec / w

with rsh 260 ohm per square in the typical section of the kit's corner library (234 at res_bcs, 286 at res_wcs). All four numbers are read from the kit's model files at run time. The length is solved for the value of one segment and rounded to the 5 nm grid, and the value that the drawn length gives is the cell's ``resistance``. The kit's own PCell formula leaves out the model's ``xw`` and reads about 0.6 % high for a 1 um wide segment, which is why the model's terms are used.

.. list-table::
   :header-rows: 1

   * - Cell
     - Value
     - Segments x width x length
     - Arrangement
     - Size (um)
     - Ports (A1 B1 A2 B2 SUB)
   * - load_res
     - 32 kohm per side
     - 2 x 8 x 1 um x 15.295 um
     - common centroid, dummies
     - 26.64 x 19.68
     - IFP CM IFN CM VSS
   * - shunt_res
     - 1.40 kohm per side
     - 2 x 2 x 1 um x 2.45 um
     - common centroid, dummies
     - 10.32 x 6.31
     - IFP SHP IFN SHN VSS
   * - bias_res
     - 2.5 kohm per gate
     - 2 x 2 x 1 um x 4.595 um
     - common centroid, dummies
     - 10.32 x 8.46
     - GP VB GN VB VSS
   * - term_res
     - 50 ohm per pin
     - 2 x 1 x 10 um x 1.655 um
     - interdigitated, no dummies
     - 22.88 x 5.00
     - RFP VSS RFN VSS VSS

.. image:: ../build/shunt_res.png
   :width: 300

.. image:: ../build/bias_res.png
   :width: 300

.. image:: ../build/term_res.png
   :width: 400

The pictures above are shunt_res, bias_res and term_res. Each cell's value was compared with a DC operating point of its own netlist at tt (``test_value_against_simulation`` in tests/test_resistor.py). The simulated value lies within 0.1 % of the cell's ``resistance`` and within 1 % of the value asked. At res_bcs and res_wcs the value of bias_res moves to 0.9 and 1.1 of typical within 1 %, because the ends are small against the body. The 50 ohm termination is 14 % end resistance, so its value leans on the kit's rzspec, and Magic's extraction with wire resistance (``postsim=1`` on the extracted card) moves part of the end into the extracted metal.

The load pair's matching follows the IF offset budget. The centre tap carries no DC current, because the common-mode amplifier senses it with a gate, so the loads carry only the offset current itself, and a load mismatch scales the raw offset by half its own size. A 0.3 % mismatch moves a 9 mV raw offset by under 0.02 mV, far inside the 1.25 mV of margin, so the width of 1 um (twice the kit's minimum), the dummies and the ABBA order are chosen for gain match and for the line edge at the row ends rather than for the offset. The kit's mismatch model draws each segment's sheet resistance (1.5 % um / sqrt(w l)), width (0.01 um^1.5 / sqrt(l)) and length (0.01 um^1.5 / sqrt(w)). For a 1 um by 15.295 um segment these give 0.456 % for the segment (with the body's share of its value, 98 %) and 0.161 % for eight segments in series by hand, and 0.228 % between the two sides. A 200-sample Monte Carlo of load_res at tt (``make -C benches/mismatch load_mc``, seed 20252, one thread) gave 0.154 % for one side and 0.206 % between the sides. Note that the kit's mismatch draws have a mean of one standard deviation rather than zero, so every segment in a mismatch run reads high (the run's mean side was 32057 ohm against 31996 ohm, 0.19 % high). The figures of the 16 kohm loads that the cell had before (1 um by 7.51 um: 0.227 % and 0.321 % by hand, 0.220 % and 0.292 % in the same run) were replaced when the mixing stage's study chose 32 kohm (Mixing stage, Choices).

MIM capacitors
--------------

.. image:: ../build/bypass_cap.png
   :width: 600

A capacitor is an array of equal square cap_cmim units in parallel, each drawn by the kit's cmim PCell and each its own netlist card with the top plate first. The top plates (TopMetal1) are joined by straps between neighbours in rows and columns, and the bottom plates (Metal5) by straps between neighbours and by a ring around the array that is strapped to every outer unit. The units stand 1.8 um apart, which is the Metal5 space for plates wider than 10 um added to the 0.6 um by which each plate encloses its MIM. This also clears MIM.b and TM1.b. Apart from the straps the gaps are left open.

The capacitance of a unit of side s is CJ s^2 + 4 CJSW s, with CJ (cap_carea) from the kit's corner library and CJSW (40 aF/um) from its cmim_core model, both read at run time. Only CJ changes with the corner (0.9 of typical at cap_bcs, 1.1 at cap_wcs). The count is the smallest number of units of the largest side (``unit``) that reaches the value, rounded up to the next count that fills a rectangle no more than twice as long as it is high. The side is then shrunk to the smallest side on the 5 nm grid that still reaches the value, so a cell gives at least its value and exceeds it by less than 0.2 %. The smallest unit is 2.4 um, because with one Vmim cut the PCell's top plate is under TM1.a. The largest is the one that reaches the kit's 8 pF a unit (cmim_maxC), just under the 75 um of MIM.g.

.. list-table::
   :header-rows: 1

   * - Cell
     - Value asked
     - Units
     - Side (um)
     - Size (um)
     - tt (pF)
     - cap_bcs (pF)
     - cap_wcs (pF)
     - Ports (A B)
   * - bypass_cap
     - 11.2p
     - 12 (3 x 4)
     - 24.895
     - 111.38 x 84.69
     - 11.20
     - 10.09
     - 12.32
     - S VSS
   * - lo_coupling
     - 2p
     - 2 (1 x 2)
     - 25.77
     - 59.74 x 32.17
     - 2.001
     - 1.801
     - 2.200
     - LOG LO
   * - rf_coupling
     - 4p
     - 4 (2 x 2)
     - 25.77
     - 59.74 x 59.74
     - 4.001
     - 3.603
     - 4.400
     - RFG RF

.. image:: ../build/lo_coupling.png
   :width: 400

.. image:: ../build/rf_coupling.png
   :width: 400

The pictures above are lo_coupling and rf_coupling. bypass_cap is asked for 11.2 pF, so that it stays above 10 pF at cap_bcs. The coupling capacitors have their top plate on the gate and their bottom plate, which carries the larger part of the parasitic capacitance to the substrate, on the driven side. The values are those of the kit's model for the drawn units at 27 C, and they agree with an AC run of each cell's own netlist at 1 MHz at tt, cap_bcs and cap_wcs (tests/test_capacitor.py, tolerance 0.1 %) to the seven digits that ngspice prints. In signoff's extraction of lo_coupling, Magic adds 3.1 fF between the plates of each unit, 4.9 fF from each top plate and 9.5 fF from each bottom plate to the substrate, and under 1 ohm of strap resistance.

After extraction
----------------

The values were measured again on signoff's extracted netlists (``make -C benches/passives`` after ``make signoff``, one DC operating point and one AC point at 1 MHz at tt for each set of netlists).

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic
     - Extracted
     - Change
   * - load_res (one side)
     - 15996 ohm
     - 16092 ohm
     - +0.60 %
   * - shunt_res (one side)
     - 2491 ohm
     - 2521 ohm
     - +1.23 %
   * - bias_res (one side)
     - 10002 ohm
     - 10054 ohm
     - +0.53 %
   * - term_res (one side)
     - 49.99 ohm
     - 51.56 ohm
     - +3.1 %
   * - lo_coupling
     - 2.0005 pF
     - 2.0117 pF
     - +0.56 %
   * - rf_coupling
     - 4.0011 pF
     - 4.0205 pF
     - +0.48 %
   * - bypass_cap
     - 11.204 pF
     - 11.250 pF
     - +0.41 %

On an extracted rppd Magic sets ``postsim=1``, with which the kit's model drops the part of the end resistance that the extracted metal now carries, and the extracted wire resistance of the heads, links and pins comes in its place. The resistors come out 0.5 to 1.2 % high. term_res is 3.1 % high, because its 1.6 ohm of metal (the B end through the ring to the VSS pin) counts against only 50 ohm. A block that joins the B ends to VSS nearer than the ring's pin keeps less of that metal in series. The capacitors gain the fringe between their plates and their straps.

Gain switch
-----------

.. image:: ../build/gain_switch.png
   :width: 600

The low-gain mode switches a shunt across the IF outputs, IFP to SHP through shunt_res, SHP to SHN through gain_switch, and SHN to IFN through shunt_res, 1.4 kohm a side with half the switch. gain_switch is a transmission gate of an sg13_lv_nmos and an sg13_lv_pmos in parallel, on when GAIN_LOW is at VDD, with a small inverter in the cell that drives the PMOS gate. Each device is a row of two-finger units, 32 fingers in two rows of 16, with the NMOS devices in a substrate ring and the PMOS devices above them in a well ring.

The IF outputs sit at 0.75 V and swing from 0.6 to 0.9 V, and the supply is 1.08 V at the slow corners. The NMOS then has 0.48 V of gate drive at 0.6 V and less above it, against a threshold that its source-to-bulk voltage raises, so the PMOS carries the switch at slow_hot and slow_cold. The PMOS width sets the worst on-resistance, which lies at 0.6 V and slow_cold for every size tried, and was chosen to reach about 5 % of the 5 kohm shunt. A wider switch loads SHP and SHN with more capacitance and injects more charge at each gain change. The switch was sized against the 5 kohm shunt of the first plan. The mixing stage's shunt is 2.8 kohm (1.4 kohm a side), against which the switch's worst 244 ohm is 9 %, and its IF common mode lies at 0.73 to 1.04 V rather than 0.75 V (Mixing stage, RF bias and common-mode reference); the step that results is measured in the mixing stage's study.

.. list-table:: Worst on-resistance over 0.6 to 0.9 V (ohm), ``make -C benches/switch sizes``
   :header-rows: 1

   * - w_n, w_p, fingers
     - W_n / W_p (um)
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - 2u, 4u, 8
     - 16 / 32
     - 295.46
     - 715.54
     - 2400.61
     - 134.88
   * - 2u, 10u, 8
     - 16 / 80
     - 172.86
     - 309.44
     - 974.17
     - 91.33
   * - 2u, 10u, 24
     - 48 / 240
     - 57.62
     - 103.15
     - 324.72
     - 30.44
   * - 2u, 10u, 32 (gain_switch)
     - 64 / 320
     - 43.22
     - 77.36
     - 243.54
     - 22.83
   * - 2u, 8u, 40
     - 80 / 320
     - 40.00
     - 76.26
     - 242.66
     - 20.00
   * - 5u, 10u, 32
     - 160 / 320
     - 26.48
     - 67.84
     - 233.21
     - 12.49
   * - 10u, 10u, 32
     - 320 / 320
     - 19.54
     - 50.89
     - 201.77
     - 9.83

Five times the NMOS width lowers the slow_cold worst by 17 %, so the NMOS is kept at 2 um fingers for the typical and fast corners. The kit's widest PMOS finger (10 um) gives the same as 8 um fingers for fewer fingers.

.. list-table:: gain_switch on-resistance (ohm), ``make -C benches/switch``
   :header-rows: 1

   * - Corner
     - 0.6 V
     - 0.75 V
     - 0.9 V
   * - tt
     - 43.22
     - 19.83
     - 11.25
   * - slow_hot
     - 77.36
     - 24.48
     - 13.54
   * - slow_cold
     - 243.54
     - 28.65
     - 12.93
   * - fast_cold
     - 22.83
     - 14.72
     - 8.92

The bench (benches/switch/ron.sp) runs on the schematic netlist, one ngspice run for each corner, with A swept from 0.6 to 0.9 V in 31 steps, B held 10 mV below A and ON at VDD, and ron.py takes the worst. In differential operation the switch terminals stay near the common mode, within Ron / (5 kohm + Ron) of each side's swing, so the ends of the sweep matter only if the common mode moves.

At tt with both sides at 0.75 V and driven in antiphase at 1 MHz (benches/switch/op.sp), the switch loads SHP with 265.6 fF when on and 202.7 fF when off (SHN 3.4 fF less), without wiring. The PMOS gate is 181.9 fF.

The bench's figure was compared once with a second simulation and with a hand calculation, at tt with both sides at 0.75 V (``test_the_bench_against_the_operating_point_and_the_hand_value`` in tests/test_ron.py, and ``make -C benches/switch hand``). The operating point of benches/switch/op.sp gives 1 / (gds_n + gds_p) = 19.35 ohm at 0 V across the switch, against the bench's 19.83 ohm with 10 mV across it. The hand calculation (benches/switch/hand.py) reads the PMOS card of the kit's PSP library and takes V_TH from the operating point. The textbook triode value uo Cox W / (L - 2 LAP) (VSG - VTH) gives 3.24 ohm. PSP's electrical length and lateral-profile factor and its mobility reduction by the vertical field, Coulomb scattering and series resistance, each term as the card gives it for this device, raise it to 11.11 ohm. That value still takes the whole overdrive as inversion charge. In strong inversion the surface potential stands 2 phit ln(qi / (gamma sqrt(phit))) above its value at threshold (79 mV here), and with the bulk charge that it adds the inversion charge is 0.167 V of the 0.254 V overdrive. The hand value is then 17.28 ohm, 0.87 of the bench's. The NMOS has 0.45 V of gate drive against a V_TH of 0.52 V and counts as off, while the operating point gives it 0.5 % of the conductance. The test holds the hand value within 0.75 to 1.33 of the bench's, so a bench figure off by a factor of 2 either way fails it, and so does an NMOS and PMOS swap (68.5 ohm in a one-off run).
