Offset calibration
==================

The IF offset of the mixer is nulled once after reset, with RF off and LO on, so that the self-mixing residue is nulled together with the mismatch offset. The offset DAC steers a constant current between IFP and IFN, the IF comparator reads IFP against IFN, and the trim controller runs a 5-step binary search on the DAC code. The search is made in high gain. The offset search and the calibration bench are not built yet (gisqr:trim:controller and gisqr:bench:calibration in signoff/pending).

Offset DAC
----------

offset_dac holds 64 equal NMOS sinks of two 2 um by 10 um fingers each, drawn as a 6-bit common-centroid unit array plus one sink. Each sink has an NMOS switch to IFP and one to IFN, sized with the sinks that it carries so that every switch drops the same voltage, and six inverters inside the cell make the complements of the digital inputs. The sinks copy a diode of 18 such units, which is fed from two IBIAS-gated fingers of 5 um by 1 um through a 4:1 PMOS mirror, so EN low turns the DAC off with the rest of the block.

.. list-table:: Steering
   :header-rows: 1

   * - Input
     - Sinks moved
   * - OFSk = 1
     - 2 x 2^k sinks from IFP to IFN
   * - OFS_HALF = 1
     - one sink from IFN to IFP
   * - (always)
     - one sink on IFP

A sink on IFN lowers V(IFN), so the DAC's part of V(IFP) - V(IFN) is (code - 15.5) LSB with OFS_HALF low and (code - 16) LSB with OFS_HALF high, where one LSB is four sinks times the differential load per side. The total current is the same at every code, so the common-mode loop sees no step. The unit current is the ``unit_current`` key of [offset_dac] in specs/mixer_2g45.toml (0.228 uA at tt). The builder turns it into a whole number of diode units and refuses a value that is more than 1 % from one. The copy ratio from the IBIAS-gated fingers to a sink reads 1.64 times the ratio of the device sizes at tt, because the reference finger and the sinks sit at higher drain voltages than the devices that they copy. The builder carries that factor (``COPY_GAIN`` in gisqr/blocks/offset_dac.py), read from the schematic level bench, and it must be read again if the bias devices change.

The cell passes drc, lvs and pex in ``signoff run`` (extracted with wire resistance, because the levels are DC currents of sinks that share their VSS wiring) and the guard and antenna checks. It measures 462 um by 182 um, most of it the sink array.

``make -C benches/offset_dac levels`` ran every code with OFS_HALF low and high on the unreduced extraction at the four corners, with each IF pin held at 0.75 V by a 0 V source whose current was read. The levels below are the differential sink current times 2.9 kohm, the block's load per side in high gain at tt, at every corner. The hand value is four times the bit-0 sink's drain current in the schematic's operating point at the same corner (``make -C benches/offset_dac units``), times the same load, and the post script fails if the LSB lies outside 1 +/- 0.1 of it.

.. list-table:: Offset DAC levels on the extracted cell, ``make -C benches/offset_dac table``
   :header-rows: 1

   * - Corner
     - Unit current (uA)
     - LSB (uA)
     - LSB at 2.9 kohm (mV)
     - Code 0 and 31 (mV)
     - Largest step error (LSB)
     - Half-LSB shift (LSB)
     - LSB over hand value
   * - tt
     - 0.2275
     - 0.8973
     - 2.602
     - -40.34, +40.33
     - 0.0019
     - 0.4997
     - 0.986
   * - slow_hot
     - 0.2007
     - 0.7939
     - 2.302
     - -35.69, +35.68
     - 0.0012
     - 0.4998
     - 0.989
   * - slow_cold
     - 0.1829
     - 0.7207
     - 2.090
     - -32.40, +32.40
     - 0.0020
     - 0.4997
     - 0.985
   * - fast_cold
     - 0.2570
     - 1.0087
     - 2.925
     - -45.34, +45.34
     - 0.0026
     - 0.4996
     - 0.981

Every largest step error falls at the major carry (code 15 to 16). The full-scale current drawn from the IF nodes is 11.5 to 16.1 uA and the cell's own supply current 14.3 to 17.8 uA over the corners, about 31 uA at tt against the 50 uA of the supply budget. Moving both IF pins from 0.75 V to 0.7 or 1.05 V moves an end level by at most 0.41 LSB (fast_cold, 1.05 V). The LSB current follows the IBIAS-gated reference finger, whose current moves with VDD, so it spans 0.72 to 1.01 uA over the corners before the load's own corner is counted.

``make -C benches/offset_dac mismatch`` ran 200 samples at tt on the schematic (seed 20270). The step at the major carry has a sigma of 0.056 LSB, and the worst step of any sample is 0.152 LSB away from one LSB. The kit draws each bit's width and length once for its one card, so this reads the steps no better than the extraction would.

``make -C benches/offset_dac capacitance`` drove IFP and IFN in antiphase at 1 MHz on the extracted cell at tt. IFP sees 306 fF at code 0 and 126 fF at code 31, and IFN 152 and 295 fF. The pin sees the drain wiring of the sinks that are switched to it through switches in weak inversion. That is more than the IF comparator's input, and it changes with the code.

IF comparator
-------------

comparator_if is a preamplifier of two auto-zeroed stages followed by a StrongARM latch. Each stage is a common-centroid sg13_lv_nmos pair (4 fingers of 1.5 um by 0.5 um a device) with a PMOS diode and a cross-coupled PMOS load, and a tail whose gate is on ON, so the preamplifier draws no current outside the offset search (OFS_HALF, which the block ties to ON). A 100 fF cap_cmim stands in series with each input of each stage, and the offset of a stage is stored on them (input offset storage). A delay line of six inverters makes the phases from STROBE. While STROBE is high, the outer plates sit on CM and each stage's gates are joined to its inverting outputs. After STROBE falls, stage 1 is released, then stage 2, then the plates move to INP and INN, and the latch decides at STROBE's next rising edge. CMP is high when INP is above INN, from the decision until STROBE falls. In the block, INP and INN are IFP and IFN, CM is tied to IFN and CMP is CMP_OFS. The cell passes drc, lvs and pex in ``signoff run`` (extracted with capacitance only) and the guard and antenna checks, and it measures 467 um by 73 um.

The figures below come from ``make -C benches/comparator_if decision capacitance kickback gain`` on the cell's reduced extraction and from its offset deck on the unreduced extraction (50 samples at tt in two workers of 25, seeds 20261 and 20262).

.. list-table:: IF comparator alone, extracted cell
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
   * - gain of stage 1 at the decision
     - 4.31
     - 3.61
   * - gain of the preamplifier at the decision
     - 17.4
     - 11.5
   * - input capacitance in auto-zero, in compare, with ON low
     - 5.5, 64.0, 5.5 fF
     - 
   * - decision time at 1 mV and 10 mV (slower of 0.73 and 1.04 V common mode)
     - 1.34, 1.03 ns
     - 2.22, 1.76 ns
   * - offset with no mismatch
     - -1.86 mV
     - 
   * - offset over 50 samples, mean and sigma
     - -2.03 mV, 1.04 mV
     - 
   * - offset at 3.5 sigma
     - 3.65 mV
     - 
   * - kickback through 5 kohm and 1.3 pF, input step and differential error at the next decision
     - 0.13 mV, -0.03 mV
     - 

The capacitance in compare is checked against a hand figure of 36 fF (the ON-low value and the 100 fF cap in series with the pair's gate and its Miller share at a stage gain of 6), and the simulation reads 1.77 times that, inside a factor of 2. The offset deck moves by -2.03 mV when +2 mV is added to INP, which checks its sign and scale. The kickback's input step is checked against the charge that the same run pushes into an ideal source, decayed through the RC, which predicts 0.165 mV.

The comparator does not meet its 1.0 mV budget term: the residue after auto-zero reads 1.04 mV sigma at tt, 3.65 mV at 3.5 sigma, and the systematic part of -1.86 mV adds to it, so an input of -1 mV decides high at tt and at slow_cold. A probe of the extracted cell shows a differential step of 0.67 mV on the stage-1 gates when stage 1 is released, which stage 1 still amplifies when stage 2 is released about 0.6 ns later, and unequal coupling between stage 1's gate and output tracks (1.83 fF against 0.93 fF) from the alternating floorplan. In 8-sample schematic runs the random part falls from 0.56 mV sigma to 0.14 mV when the three slow delay inverters are widened to 4 um, so the release timing sets it, not the latch. On the extraction that change left about 1.7 ns of compare time at slow_cold, where the preamplifier's gain fell to 1.4, so it was not kept. The comparator's term stays open (gisqr:case:comparator_residue in signoff/pending).

Three attempts were made on a copy of the project, each on the cell's capacitance-only extraction, which passed drc, lvs and pex in every case. The release step comes from the S1 track coupling 0.288 fF to G1N against 0.220 fF to G1P (the S1 track starts between the two stage-1 auto-zero switches, so only one gate vertical crosses it), and the same at stage 2. The unequal gate-to-output coupling comes from G1N running beside D1N for about 30 um against 13.5 um on the other side. The time between the two releases is set by the PMOS of the third delay inverter, not by ``close_l``. Figures of 16 samples are the first 16 of the 50-sample run, and the baseline gives sigma 1.06 mV and mean -1.79 mV over the same 16.

.. list-table:: Attempts on the IF comparator's offset, extracted cell at tt unless named
   :header-rows: 1

   * - Attempt
     - Samples
     - Sigma, mean (mV)
     - 3.5 sigma (mV)
     - -1 mV decided high at
     - Gain at the decision, slow_cold
     - Compare time, slow_cold
   * - as built
     - 50
     - 1.04, -2.03
     - 3.65
     - tt, slow_cold
     - 11.5
     - 6.2 ns
   * - 1: the third delay inverter's PMOS 2.5 um long (release gap 2.1 ns at tt)
     - 16
     - 0.45, -1.82
     - 1.59
     - tt, slow_cold
     - 8.1
     - 4.5 ns
   * - 2: the tracks of each matched pair drawn to equal spans, S1 and S2 carried past both switches
     - 50
     - 1.07, -0.83
     - 3.74
     - none
     - 11.4
     - 6.2 ns
   * - 3: attempts 1 and 2 with the delay inverters 0.5 um long
     - 16 (43)
     - 0.38, -0.73 (0.62, -0.71)
     - 1.32 (2.18)
     - slow_cold, after 4.4 ns
     - 10.3
     - 5.7 ns

Attempt 2 removes most of the systematic part (-0.67 mV with no mismatch, and every decision right at tt and slow_cold), and the longer release gap of attempt 1 halves the random part. Together (attempt 3) they give 2.18 mV at 3.5 sigma over 43 samples, the best figure so far but still twice the 1.0 mV term, and -1 mV still decides high at slow_cold, late, which was not explained. The 50-sample run of attempt 3 was stopped at 43 samples. None of the three was taken into the cell, because none meets the term, and the cell stays as built. A larger series capacitor (200 fF), wider delay inverters and the unequal coupling of STROBE to the latch's two sides were not tried.

``make -C benches/block kickback VIEW=extracted`` (benches/block/kickback.sp) runs the block at tt with the IF comparator on (OFS_HALF high), the offset DAC at mid code, TAIL at 31, RF off and LO on, once with STROBE clocking from 100 ns and once with it held low, and reads the difference of the two over the last two STROBE periods. Each IF node moves by up to 8.0 mV (IFP) and 8.2 mV (IFN), almost all of it common mode, about 1.5 ns after each rising edge of STROBE. The difference of the two nodes moves by up to 1.48 mV, and just before the decisions it reads 0.19 mV. The conversion bench runs with OFS_HALF low and the preamplifier off, and the block's conversion gain with the comparator in place is given in doc/block.rst.

Raw IF offset
-------------

``make -C benches/block raw_offset VIEW=extracted CARDS=K`` (benches/block/raw_offset.sp) runs 50 fixed-seed mismatch samples (seed 20264) of the block's reduced extraction at tt, with TAIL forced at 31 (the code that the search chose at tt on the extraction), high gain, RF off with both pins at 50 ohm to VSS, LO on and the bench loads in place. Each sample settles 80 ns from its own operating point, as the supply bench does, and the IF differential DC is the mean of V(IFP) - V(IFN) over the next 20 LO periods. The deck also runs the nominal circuit and repeats the first sample, which gave the same offset to the last digit in every run. The runs were made on the extraction of commit ca0cc69, before the offset DAC and the IF comparator are in the block, so the DAC's own mismatch and its mid-code level are not in these figures. The kind selects the mismatch that is kept: all of it, only the NMOS devices', only the PMOS devices' or only the resistors'. K is the number of cards that the reduction writes for each RF gate (doc/reduction.rst, Split cards on the RF gates).

.. list-table:: Raw IF offset at tt, 50 samples each
   :header-rows: 1

   * - Cards on each RF gate
     - Mismatch kept
     - Sigma (mV)
     - Mean (mV)
     - Range (mV)
     - CPU per sample (s)
   * - 1
     - all
     - 16.97
     - 0.05
     - -31.9 to 36.7
     - 11.4
   * - 1
     - NMOS
     - 17.72
     - -0.33
     - -41.5 to 37.8
     - 11.0
   * - 1
     - PMOS
     - 1.64
     - 0.17
     - -4.2 to 3.9
     - 10.0
   * - 1
     - resistors
     - 0.007
     - 0.16
     - 0.14 to 0.18
     - 9.6
   * - 4
     - all
     - 12.41
     - 1.09
     - -24.3 to 37.2
     - 10.2
   * - 4
     - NMOS
     - 11.78
     - 4.87
     - -16.4 to 26.2
     - 12.4
   * - 8
     - all
     - 8.32
     - -0.93
     - -21.2 to 15.1
     - 10.3
   * - 8
     - NMOS
     - 7.73
     - -1.69
     - -17.6 to 18.7
     - 12.0
   * - 8
     - PMOS
     - 1.64
     - 0.17
     - -4.2 to 3.9
     - 12.1
   * - 32
     - all
     - 8.43
     - -0.97
     - -23.1 to 21.5
     - 13.1

The CPU time per sample is the run's user and system time over its 52 transients, with one ngspice thread, while the runs shared the machine with others. The nominal circuit reads 0.15 to 0.18 mV in every run.

The RF pair sets the raw offset. The PMOS devices (the load sources, the injection mirror and the bias) give 1.64 mV sigma on their own, which adds about 0.2 mV in quadrature to the NMOS figure, so no PMOS device needs a change for it. The resistors add nothing, because the load resistors carry no DC current (the load sources feed the RF pair, and the loads only carry the differential current). Split cards lower the sigma as the rf_pair study predicts: with the gain of 6.05 from the IF sigma over the rf_pair sigma at one card (16.97 over 2.81 mV), the rf_pair figures at 4, 8 and 32 cards (1.76, 1.54 and 1.45 mV) give 10.6, 9.3 and 8.8 mV against the 12.4, 8.3 and 8.4 mV above. Each pair lies within 20 %, which is about twice the sampling error of a 50-sample sigma (10 %). That gain of 6.05 also stands beside the plan's DC gain of the pair, 5.6 from a core probe with ideal loads.

The block's benches write each RF gate as 8 cards (k = 8), the choice of the rf_pair study, which reads the RF pair's input offset 15 % above Magic's finger cards for 9 % more CPU time in the conversion bench. With it the raw IF offset is 8.32 mV sigma, and 4 sigma is 33.3 mV. The DAC's span was set from it to +/-40.3 mV at tt (unit current 0.228 uA, an LSB of 2.60 mV at 2.9 kohm), 4.85 sigma of that run and 4.3 sigma of the 9.3 mV that the rf_pair study predicts at 8 cards.

The same study ran again on the block with the offset DAC and the IF comparator in place, the DAC at mid code (OFS = 16) and OFS_HALF low, as the raw offset is defined (``make -C benches/block raw_offset VIEW=extracted CARDS=8``, the ``all`` kind, 16.6 CPU s a sample). It gives 8.69 mV sigma, a mean of 2.96 mV, a range of -13.7 to +22.7 mV and a nominal offset of 1.40 mV. The nominal offset moved by 1.24 mV from the 0.16 mV without the DAC, which is the half LSB that code 16 adds, so the block's own LSB at tt is about 2.48 mV (a load of about 2.7 kohm per side for the DAC's 0.91 uA). The span on the block is then +/-38.4 mV, 4.4 sigma of this run.

Error budget
------------

.. list-table:: Offset after calibration in high gain, each term at its worst corner
   :header-rows: 1

   * - Term
     - Budget
     - Measured
   * - half an LSB at the high-resistance corner
     - 1.5 mV
     - 1.46 mV at fast_cold with the fixed 2.9 kohm load (offset_dac level bench); the block's own load at the corner is not applied yet
   * - comparator residue after auto-zero, 3.5 sigma
     - 1.0 mV
     - 3.65 mV at 3.5 sigma and -1.86 mV systematic on the comparator alone at tt (comparator_if offset deck), with 0.19 mV of the block's own decision kick at the decision (kickback run)
   * - 2LO ripple at the decision
     - 0.5 mV
     - not measured (calibration bench)
   * - settling of the last trial
     - 0.1 mV
     - not measured (settling run)
   * - margin
     - 1.9 mV
     - 
