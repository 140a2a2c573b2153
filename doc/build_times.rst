Build and sign-off times
========================

These times were taken on commit 505ed7e (resistor, capacitor and switch primitives and their eight mixer cells) on 2026-12-23, with every command pinned to two cores (0 and 1), because the 2-core machine is the binding case of the time budget. Each figure is the median wall time of the whole process over the counted runs of a timing harness that runs the command several times after a warm-up run (none for the ``make`` in a fresh clone and ``.ci/run`` rows), with HOME pointing at an empty folder. The machine has 8 cores, and the other six were busy with other work during the runs.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Median wall time
   * - ``make`` in a fresh clone (venv, pip install, one KLayout process for the PCells, 18 cells with pictures)
     - 3
     - 14.0 s
   * - ``make`` again with nothing changed
     - 5
     - 0.01 s
   * - ``make check-guards`` (13 cells)
     - 5
     - 0.58 s
   * - ``make check-antenna`` (13 cells, two at once)
     - 3
     - 20.3 s
   * - ``signoff run signoff/mixer.toml`` whole (lock, drc, lvs and pex of 13 cells, three planted faults, spec table)
     - 3
     - 24.3 s
   * - ``.ci/run`` whole in a fresh clone (391 tests)
     - 3
     - 197.5 s (3 min 17 s)

In the three ``.ci/run`` runs pytest reported 137.5 s, 147.9 s and 138.5 s for its 391 tests, which now hold 31 short ngspice runs (the value tests of the resistors, capacitors and the switch). The planned budget for the layout build and for drc, lvs, pex and lef of all cells is 15 CPU minutes, and the own tests have 5 CPU minutes. This release uses 0.73 CPU minutes for signoff (median of its three runs) and about 2.5 CPU minutes for pytest. The benches, which hold most of the budget, are not built yet (gisqr:study:ci_budget in signoff/pending).

The unit studies of doc/primitives.rst (``make -C benches/mismatch``) run outside CI and took 37 s on one core at commit 766a2e2. The on-resistance bench of gain_switch (``make -C benches/switch``) took 9.8 and 11.7 s in two unpinned runs with the PCells cached.

Harmonic bench on the extracted cell
------------------------------------

One run of ``.ci/run`` on a fresh clone of commit d410294 (harmonic generation cell, 567 tests, 16 signed-off cells, five faults), pinned to cores 0 and 1 with HOME pointing at an empty folder and timed with ``time`` around it, took 45 min 19 s (59.4 CPU minutes). pytest took 4 min 12 s of it. In signoff the drc, lvs and pex of 16 cells with the harmonic bench at four corners took 836 s, and the five faults took 1572 s, of which the bypass_removed fault runs the harmonic bench at four corners one after another. The bench took about 6 CPU minutes a corner on the unreduced extraction (one run at tt took 5 min 52 s on one core with ``signoff sim``), against the budget's 3 CPU minutes for the bench at four corners.

Harmonic bench on the reduced netlist
-------------------------------------

From commit 64e7948 the harmonic bench simulates a reduced copy of the extracted netlist (Reduced netlists). Three runs of ``.ci/run``, each on a fresh clone of commit 1e687be placed beside a copy of shared/, pinned to cores 0 and 1 with HOME pointing at an empty folder, were timed by a harness that reports each whole process. The other six cores ran short studies during part of the first run.

.. list-table::
   :header-rows: 1

   * - Figure of ``.ci/run`` (3 runs)
     - Minimum
     - Median
     - Maximum
   * - wall time
     - 562.5 s
     - 589.0 s (9 min 49 s)
     - 617.0 s
   * - CPU time (user and system)
     - 711.7 s
     - 753.9 s (12.6 min)
     - 784.2 s

Each run reported 648 tests passed, in 242 to 252 s. In signoff's own report the spec check (the harmonic bench at four corners, two at a time) took 84 to 115 s and the faults 160 to 187 s.

.. list-table:: The harmonic bench alone, ``signoff sim signoff/mixer.toml harmonic --corner C`` on one core, commit 1e687be
   :header-rows: 1

   * - Corner
     - CPU time
   * - tt
     - 35.4 s
   * - slow_hot
     - 34.7 s
   * - slow_cold
     - 38.3 s
   * - fast_cold
     - 34.3 s

The four corners take 2.4 CPU minutes against the budget's 3, and the bypass_removed fault, which runs them one after another with one job, took 135 s of wall time in the fault run of a fresh clone of commit c6fc5e6 on two cores, against about 3 of the 7 minutes that the budget gives the faults. The unreduced bench at tt took 410 s of CPU time against 31 s for the reduced one in the comparison of the harmonic generation page. The whole CI run now takes a fifth of the 45 min 19 s that it took before.

Mixing stage
------------

This release adds four signed-off cells (injection, bias, cm_amp, mixing_stage; 20 in all) and their tests. Three runs of ``.ci/run``, each on a fresh clone placed beside a copy of shared/, pinned to cores 0 and 1 with HOME pointing at an empty folder, were timed by a harness that reports each whole process. The first two runs cloned commit d40f66b and the third commit 67ea824, which added only the mixing stage's page, the gain check's channel figures and their three tests. The other six cores ran the mixing stage's studies and pytest runs during parts of all three runs.

.. list-table::
   :header-rows: 1

   * - Figure of ``.ci/run`` (3 runs)
     - Minimum
     - Median
     - Maximum
   * - wall time
     - 906.2 s
     - 921.1 s (15 min 21 s)
     - 1045.8 s
   * - CPU time (user and system)
     - 1188.6 s
     - 1195.4 s (19.9 min)
     - 1340.9 s

pytest reported 817, 817 and 820 tests passed in 357, 398 and 431 s. In signoff's own report the drc, lvs and pex of 20 cells took 58 to 94, 152 to 162 and 159 to 170 s, the spec check (the harmonic bench at four corners) 158 to 209 s and the faults 260 to 307 s. Against the 589 s median of the harmonic release the wall time grew by 5.5 minutes: pytest took 1.8 to 3.0 minutes more than its 242 to 252 s there, with the tests of the four cells and of the studies' post scripts, and the rest of the run, mostly signoff with four more cells in drc, lvs and pex, about 3.5 minutes more. It stays inside the 60 minutes of the gate with 45 minutes to spare; the block's conversion and supply benches are still to come.

The mixing stage's studies run outside CI (doc/mixing.rst). ``make -C benches/mixing study`` took 6 min 51 s of wall time and 25.6 CPU minutes for the four corners, four at a time, unpinned beside other runs; the 47 sizing runs of benches/mixing/sizing.toml took 40 min 48 s with two at a time (``python benches/mixing/sizing.py --jobs 2``), about 1.7 CPU minutes a run.

The mixer block
---------------

This release adds the block harmonic_mixer and the enable cell (22 signed-off cells), the conversion and supply benches on the block's reduced extracted netlist and two LVS faults in the block. Each bench run below was timed by ``/usr/bin/time`` around ``benches/command.py`` with one ngspice thread, on the reduced extraction of the block as committed in ca0cc69 (the layout of ed740d2 is the same), with the bench decks of ed740d2. The conversion runs (``make -C benches/block conversion_extracted VIEW=extracted -j2``) were pinned to cores 6 and 7, and the supply runs (``make -C benches/block supply_extracted VIEW=extracted -j4``) to cores 0 to 3. Three CI runs shared cores 0 to 5 during the conversion runs. ``make -C benches/block cpu`` printed the CPU times.

.. list-table:: CPU time of one bench run on the block's reduced extraction
   :header-rows: 1

   * - Corner
     - conversion (1.57 us simulated)
     - supply (0.096 us simulated)
   * - tt
     - 270.9 s
     - 12.5 s
   * - slow_hot
     - 267.0 s
     - 11.6 s
   * - slow_cold
     - 293.8 s
     - 10.7 s
   * - fast_cold
     - 292.7 s
     - 11.0 s

The block costs 170 to 187 CPU seconds per simulated us in the conversion runs and 111 to 130 in the supply runs, against the plan's estimate of 100. The supply bench at four corners takes 46 CPU seconds against its line of 1 CPU minute. It was shortened from 0.153 us to 0.096 us of simulated time and from 32 to 16 points per LO period, with the settling at the least that its convergence run allows (80 ns), the window halved to 20 LO periods and the step doubled (doc/block.rst, Convergence). The conversion bench at four corners takes 18.7 CPU minutes against its line of 11, so it stays past its line. Its settling was halved (60 ns in high gain and 50 ns in low gain), which its convergence run allowed. Its step is 1/32 of the LO period, the least that the post script's 8 points per RF period allow, and its windows are 0.5 us, the shortest in which the 2 MHz tone spacing is coherent. The 460 ns before the first window hold the 16 STROBE periods that the controller waits after reset and the tail search, and that wait is fixed until the block's start-up run exists.

The first runs of these benches, on the extraction of the working tree before commit e0258ee with other runs on the other cores, took 658 to 732 s for the conversion bench at each corner (1.68 us simulated) and 58 to 68 s for the supply bench (0.153 us simulated), about 400 CPU seconds per simulated us. On the schematic the same conversion run took 258 to 306 s then. The factor of about 2.4 between those runs and the ones above was not explained. The machine's load differed, and the extraction was made again from a layout that did not change between them.

Recounted from the conversion runs above (180 s per simulated us), the benches that the plan adds later stay past their lines: the calibration bench at four corners (1.7 us each) about 20 CPU minutes against 11, its 20 samples (0.9 us each) about 54 against 30, the leakage bench (0.65 us) about 8 against 4, and the noise bench at tt (10 us) about 30 against 17. With the benches of this release and the plan's 20 CPU minutes for the install, build, sign-off of the cells and own tests, everything but the faults comes to about 154 CPU minutes against the plan's 96, so the block's cost per simulated us must still fall (a coarser extraction of the bias arrays, a shorter wait after reset once the start-up run sets it) before the calibration samples are added.

CI on two cores
~~~~~~~~~~~~~~~

Three runs of ``.ci/run`` on fresh clones of commit ed740d2, each placed beside a read-only copy of shared/ with HOME pointing at an empty folder, were started 80 s apart and ran at the same time, pinned to cores 0 and 1, 2 and 3, and 4 and 5. Each was timed by one call of a harness that reports the whole process (one counted run, no warm-up). The conversion runs above shared cores 6 and 7 during the first 10 minutes.

.. list-table::
   :header-rows: 1

   * - Figure of ``.ci/run`` (3 runs)
     - Minimum
     - Median
     - Maximum
   * - wall time
     - 1212.1 s
     - 1222.2 s (20 min 22 s)
     - 1222.6 s
   * - CPU time (user and system)
     - 2010.3 s
     - 2015.2 s (33.6 min)
     - 2022.1 s

Each run reported 914 tests passed, in 260 to 274 s, and ended with SIGNOFF OPEN, with the spec check and the faults open as signoff/pending lists them. In signoff's own report the spec check took 680 to 700 s and the faults 178 to 190 s. The run stays inside the 60 minutes of the gate with about 40 minutes to spare, before the offset DAC, the IF comparator and the calibration bench are added.

Offset DAC and IF comparator
----------------------------

This release adds offset_dac and comparator_if (24 signed-off cells) and places both in harmonic_mixer, writes each RF gate of the block's benches as 8 cards, and adds their tests. Three runs of ``.ci/run`` on fresh clones of commit b0b24dd, each placed beside a read-only copy of shared/ with HOME pointing at an empty folder, were started 80 s apart and ran at the same time, pinned to cores 0 and 1, 2 and 3, and 4 and 5. Each was timed by one call of a harness that reports the whole process (one counted run, no warm-up). A helper's comparator runs used cores 6 and 7 during them.

.. list-table::
   :header-rows: 1

   * - Figure of ``.ci/run`` (3 runs)
     - Minimum
     - Median
     - Maximum
   * - wall time
     - 1655.6 s
     - 1656.2 s (27 min 36 s)
     - 1674.2 s
   * - CPU time (user and system)
     - 2814.4 s
     - 2833.8 s (47.2 min)
     - 2835.7 s

Each run reported 1088 tests passed, in 349 to 365 s, and ended with SIGNOFF OPEN, with the spec check and the faults open as signoff/pending lists them. In signoff's own report the spec check took 1014 to 1021 s and the faults 185 to 210 s. Against the 20 min 22 s of the block's first release the run grew by 7.2 minutes: pytest by about 1.5 minutes, the spec check by 5.3 minutes and the rest by less. The two new cells make the block's reduced netlist larger (2027 kit MOS instances against 1207, 209 merged groups against 80), and the conversion bench took 435 to 447 CPU s a corner against 267 to 294 s before (doc/block.rst, With the offset DAC and the IF comparator), 29.4 CPU minutes at four corners against its line of 11. The supply bench took 15 to 20 CPU s a corner, 67 CPU s at four corners against its line of 60.

The studies of this release ran outside CI. The raw offset study takes 10 to 13 CPU s a sample on the block without the two cells and 16.6 CPU s with them, about 14 CPU minutes for 50 samples (doc/calibration.rst). The offset DAC's level bench takes about 15 s a corner on its unreduced extraction. The IF comparator's offset deck took about 30 minutes on two cores for its 50 samples on the unreduced extraction.

The supply bench is now past its line by about 10 %, at its convergence values (80 ns of settling, 20 LO periods, 16 points per LO period). It was not shortened further in this release. With the conversion bench at 29.4 CPU minutes, the recount under The mixer block grows by about 11 CPU minutes, and the calibration bench, which simulates the same block, will cost about 280 CPU s per simulated us, not the 180 s counted there.
