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

This release adds the block harmonic_mixer and the enable cell (22 signed-off cells), the conversion and supply benches on the block's reduced extracted netlist and two LVS faults in the block. Each bench run below was timed by ``/usr/bin/time`` around ``benches/command.py`` with one ngspice thread (``make -C benches/block conversion_extracted supply_extracted``, then ``make -C benches/block cpu``), on the extraction of the working tree before commit e0258ee, with other runs on the other cores.

.. list-table:: CPU time of one bench run on the block's reduced extraction
   :header-rows: 1

   * - Corner
     - conversion (1.68 us simulated)
     - supply (0.153 us simulated)
   * - tt
     - 731.5 s
     - 68.2 s
   * - slow_hot
     - 658.0 s
     - 58.0 s
   * - slow_cold
     - 663.8 s
     - 68.3 s
   * - fast_cold
     - 663.3 s
     - 67.0 s

The block costs about 400 CPU seconds per simulated us on the reduced netlist (392 to 435 in the conversion runs, 380 to 447 in the supply runs), four times the plan's estimate of 100. On the schematic the same conversion run takes 258 to 306 s. The conversion bench at four corners takes 45 CPU minutes against its line of 11, and the supply bench 4.4 CPU minutes against 1. The conversion bench was shortened by its settling, which its convergence run allowed to be halved (doc/block.rst, Convergence), to 1.57 us simulated, about 7 % less. Its step and window are at their smallest (1/32 of the LO period, which is 1/16 of the RF period, and the 0.5 us that the 2 MHz tone spacing needs), so it stays past its line. The supply bench settles 120 ns, and its probes allow 80 ns (doc/block.rst, Convergence), which would save about a quarter of its run; it was not shortened in this release, and its 40-period window was not varied.

Recounted from these figures, the benches that the plan adds later cost far more than their lines: the calibration bench at four corners (1.7 us each) about 45 CPU minutes and its 20 samples (0.9 us each) about 120 CPU minutes, the leakage bench (0.65 us) about 17, and the noise bench at tt (10 us) about 67. With them CI could not end within 60 minutes on two cores, so the block's cost per simulated us must fall (a coarser extraction of the bias arrays, a shorter search before the windows) before the calibration bench is added.

``signoff run signoff/mixer.toml`` on the working tree before commit e0258ee, pinned to cores 4 to 7 while a helper's runs shared some of them, took 35 min 3 s of wall time and 66.9 CPU minutes. Its faults took 342 s. Four runs of ``.ci/run`` on fresh clones of commit e0258ee, three of them at once on two cores each, failed in pytest after 489 to 887 s, each with a few tests whose KLayout process found the kit's SG13_dev library without some of its PCells. The kit's library writes its preprocessed modules to fixed names in the temporary folder, so KLayout processes that start together remove each other's files (tests/misses.md). From the next commit each PCell batch has a temporary folder of its own. The CI times of this release on two cores are therefore not measured yet.
