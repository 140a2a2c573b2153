# Listed misses

Test cases that fail and weaknesses found by probes or by reasoning stay listed here until they are mended. A listed miss does not fail CI.

| Case | What it shows | Status |
|---|---|---|
| a finger narrower than the Metal2 rails need (w under 1.47 um with three rails, 0.88 um with two) | `pair` refuses widths that the kit allows, such as sg13_hv_nmos at w = 1u, because the rails run across the fingers (`test_width_too_narrow_for_the_rails` holds the message) | open, because rails outside the row are not drawn yet |
| a ring that is not a rectangle | the guard check judges the four sides against the bounding box of the ring's hole, so contacts on an L-shaped ring are judged only roughly; the library draws rectangular rings only | open |
| the kit's antenna deck and sg13g2_tech_mod.json | the deck merges the two rule files so that sg13g2_tech_default.json wins, while the runner's log names the mod file; a value changed in the mod file is silently ignored (both hold Ant_b = 200 in this kit); a find in the kit, which the project cannot mend | open, kit |
| the kit's LU.b and Mn.e as its deck reads them | the kit's deck derives LU.b as the N+ Activ polygons that no grown substrate tie touches, so an Activ that reaches a tie's distance at one end passes however far its other end lies (tail_units, harmonic_gen, offset_dac and harmonic_mixer of d6ec379 held 5, 6, 27 and 33 such parts, all passed by signoff's drc); and its run_drc.py, all tables but density, run here on harmonic_mixer of d6ec379, marked none of the three Metal5 pairs at 0.225 um beside a 2 um vertical that Mn.e forbids; `make check-rules` stands in for LU.a, LU.b, M1.e, M1.f, Mn.e and Mn.f; a find in the kit, which the project cannot mend | open, kit |
| ties that the rules check counts | `make check-rules` takes any P+ Activ outside NWell as a substrate tie and any N+ Activ in NWell as a well tie, contacted or not, as the kit's deck derives them, so an uncontacted island would count as a tie (tests/test_rules.py, test_an_uncontacted_island_is_no_tie, an expected failure); it reads no 45-degree rules (found by reasoning) | open |
| a cell name with a quote | the kit's run_drc.py builds its klayout command for a shell, so such a name breaks the antenna run; make check-antenna then reports a failed run, never a pass | open, kit |
| a mirror or unit array with fingers of 0.15 to 0.29 um | the unit rows of units.draw_units fail the kit's M1.b and M1.d rules and split devices in LVS at those widths (found by drawing six widths from 0.15 to 0.28 um in a scratch sign-off run), so `mirror`, `unit_array` and `switch` refuse fingers under 0.3 um although the kit allows 0.15 um (`test_bad_input_refused_before_drawing[w-0.29u]` holds the message) | open, because the strips' Metal1 is not yet drawn for narrow fingers |
| the kit's rppd mismatch draws | resistors_mod_mismatch.lib draws each segment's sheet, width and length deviations as gauss(1, 1) standard deviations, whose mean is one standard deviation, not zero, so every rppd in a mismatch run reads high (0.19 % for the 32 kohm load_res: a 200-sample mean of 32057 ohm against 31996 ohm in `make -C benches/mismatch load_mc`; 0.30 % for the 16 kohm loads before); the spread between two resistors is not affected; a find in the kit, which the project cannot mend | open, kit |
| the bypass_removed fault | with the bypass capacitor dropped from harmonic_gen every corner still ends its search inside the range, with ratios of 35.2 to 41.3 % in signoff's fault run on the extracted cell (43.3 to 52.5 % with it; .ci/run on a clean clone of 9f66ca7) and 31.7 % on the schematic at slow_hot (at 3a678a1, not run again since), so spec:harmonic_ratio does not catch the fault; S keeps 1.69 pF to VSS at 2.45 GHz at tt and 1.72 pF at slow_hot without the bypass (12.96 and 11.88 pF with it, `make -C benches/harmonic s_probe` at c6fc5e6, not run again since), 70 % of it from the tail DAC and the base mirror, and a small-signal estimate puts the row's catch below about 1.0 pF; the design is not weakened for it | open (signoff/pending mixer:faults:bypass_removed) |
| the comparator after a large input | at slow_hot cmp_tail decides 2 mV wrong 10 ns after +50 mV of the other sign (5 mV is decided right), because its amplifier's time constant is 3.3 ns there; the first trials of the tail search step S by tens of mV (found by the comparator's recovery deck, benches/comparator); the search now holds each trial code 70 ns before its decision, and the recovery after that long was not run | open |
| the controller's hold on CMP_TAIL | CMP falls 0.05 to 0.21 ns after STROBE falls, on the same edge at which the controller samples it, while the testbench's plant model holds it 0.5 ns; no timing analysis was run | open |
| an unknown comparator output in ngspice | the Verilator shim of d_cosim keeps an input's last value for an unknown level, so the controller's rule that a non-1 counts as 0 is held only in the Icarus testbench | open |
| dummy cards of Magic's extraction | Magic writes the whole area of a shared diffusion onto one dummy card (as=122.67 pm2 and ps=1549 um on an LO pair dummy with both diffusions on S in harmonic_gen, 893 pm2 on a dummy tied to VSS) and as=0 ps=0 on some other dummies, for which the kit's MOS card computes default areas for both sides, ad included; whether S's junction area is counted twice was not checked (found by the S probe's capacitance sum, where the pair's two end dummies carry 160 fF); a find in signoff's extraction and the kit's card, which the project cannot mend | open, extraction |
| mismatch on the reduced netlist | a merged group draws one length deviation for all its fingers, so the reduced extraction read rf_pair's input offset sigma 2.09 times as high as Magic's finger cards (2.81 mV against 1.34 mV, 200 samples, `make -C benches/mismatch rf_offset`); the block's benches now write each RF gate as 8 cards, which reads 1.54 mV, still 15 % above the finger cards (`make -C benches/mismatch rf_offset_cards`), so the raw offset reads somewhat high; other merged groups (the load sources, the tail and bias arrays) still draw once per group | open, 15 % high for the RF pair |
| the injection share at the lowest codes | the injection source gives 0.76 to 0.98 of the tail over codes 0 to 63 and the corners (`make -C benches/mixing share`); at fast_cold and code 0 the RF pair keeps 1.5 % of the tail (about 10 uA), while inj_mirror's ratio spreads by 2.2 % (1 sigma, 200 samples at 28 uA, `make -C benches/mismatch mirror_mc`), so a mismatch sample can starve the RF pair at the lowest codes; found by reasoning on the two runs, no mismatch run of the stage was made | open (signoff/pending gisqr:case:injection_share) |
| the RF bias replica's PMOS source | the PMOS of bias that feeds the replica on VBRF has 0.12 to 0.21 V across it against a vdss of 0.20 to 0.26 V, in triode at all four corners (`make -C benches/mixing op` and `margin`), so the replica's current falls to 16.3 uA at slow_cold and X follows the supply: 0.44 to 0.71 V over the corners against the plan's near 0.5 V | open (signoff/pending gisqr:case:x_level) |
| the IF common mode | VREF is a copy of IBIAS into 37.5 kohm, so the IF common mode follows the bias unit's drain voltage and the resistor corner: 0.73 to 1.04 V over the corners in the mixing stage's study against the plan's 0.75 V; at slow_cold it leaves a load source 39 mV of drain margin at the largest swing | open (signoff/pending gisqr:case:if_common_mode) |
| the RF core with wire resistance | extracted with wire resistance the RF core (lo_pair, rf_pair, load_res) gave 10.25 dB at tt against 10.12 dB with capacitance only (`make -C benches/mixing core`); a wire resistance that raises the gain was not explained, so the run bounds the cost of wire resistance only at this level | open |
| the block's gain at slow_hot | on the block's reduced extracted netlist the high-gain conversion gain is 7.61 dB at slow_hot in both of the conversion bench's high-gain windows (deck of d6ec379, in signoff run of .ci/run on a clean clone of 9f66ca7), and was 7.35 dB before the RF bias replica's current was raised, with the offset DAC and the IF comparator in place (7.45 dB before them) against the row's 8 dB (9.24 dB on the schematic); the wiring capacitance at X takes 0.88 dB of the 1.79 dB, and seven changes of the replica, load and RF pair sizes gave 6.85 to 7.69 dB (doc/block.rst, Conversion gain at slow_hot); at crossings that the range allows the block also misses the gain at ff, 85 C, 1.32 V with res and cap bcs and at ss, 85 C, 1.08 V with res and cap wcs, and the gain step's 10.9 dB upper bound at ff, -40 C, 1.32 V with res and cap bcs; the rest of the crossings study is not run | open (signoff/pending mixer:spec:conversion_gain_high) |
| the IIP3 slope check | the IM3 product rises 2.53 dB per dB between -35 and -25 dBm on the block's schematic at tt (`make -C benches/block iip3`), outside 3 +/- 0.3, so the one-level IIP3 is not confirmed by the two-level one; the 4 and 6 MHz IF tones put second-order products on both IM3 bins, not checked as the cause | open (signoff/pending gisqr:bench:second_methods) |
| the block with EN low | EN low pulls IBIAS to VSS but leaves PG free, so the load sources stay partly on: 53 uA from VDD at tt on the schematic with code 63, 20 uA of it IBIAS's own (found by a DC probe) | open (signoff/pending gisqr:bench:leakage) |
| the kit's PCell library under concurrent KLayout processes | sg13g2_pycell_lib writes each preprocessed module to one fixed name in the temporary folder (such as via_stack_code_pre.py) and removes it after import, so KLayout processes started at once remove each other's files and SG13_dev comes up without those PCells (5 of 12 concurrent batches failed in a probe, and three .ci/run runs of commit e0258ee started 75 s apart failed in pytest with 'SG13_dev has no PCell of that name'); gisqr/pcells.py now gives each batch a temporary folder of its own (12 of 12 passed), while the kit's antenna runner and signoff's KLayout runs are not changed; a find in the kit, which the project cannot mend | open, kit |
| the offset DAC's capacitance on the IF nodes | IFP sees 306 fF at code 0 and 126 fF at code 31 from offset_dac, IFN 152 and 295 fF (`make -C benches/offset_dac capacitance`, extracted cell at tt), through the drain wiring of the sinks switched to each pin; it changes the IF nodes' time constants with the code and was not yet measured on the block | open |
| the IF comparator's offset | `make -C benches/comparator_if offset` prints 3.5 sigma = 3.65 mV over 50 samples at tt (sigma 1.04 mV, mean -2.03 mV, -1.86 mV with no mismatch) against the budget's 1.0 mV term, and its post script fails; the release timing of the two auto-zero stages and unequal track coupling at stage 1 set it (doc/calibration.rst, IF comparator) | open (signoff/pending gisqr:case:comparator_residue) |
| the IF comparator at -1 mV | `make -C benches/comparator_if decision` decides -1 mV high at tt and slow_cold, because of the comparator's -1.86 mV systematic offset, and its post script fails; +/-10 mV decide right | open (signoff/pending gisqr:case:comparator_residue) |
| the IF comparator's offset post script at a repeat within 1e-5 mV | on a modified copy of the cell, `post.py offset` refused a run because its known-offset line read -2.79688 mV against pass 1's -2.79687 mV, a rounding of the printed values that the script's comparison does not allow for; found by a design attempt, no test case written yet | open |
| controller outputs after ngspice's reset | in a second run after `reset`, a d_cosim output that does not change (OFS, OFS_HALF and GAIN, which the controller holds during a search) stays at the dac_bridge's 0 instead of the value that the model holds, found when a two-run version of the conversion bench (ce482cc) read the low-gain figure in its second run's high-gain window (0.63 dB at tt) and worked round there by driving those pins from the deck; the conversion bench now makes one run, and no bench reads the controller's outputs after a reset; a find in ngspice's d_cosim, which the project cannot mend | open, tool |
