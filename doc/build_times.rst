Build and sign-off times
========================

These times were taken on commit 766a2e2 (mirror and unit array primitives, guard and antenna checks) on 2026-12-22, with every command pinned to two cores (0 and 1), because the 2-core machine is the binding case of the time budget. Each figure is the median wall time of the whole process over the counted runs of a timing harness that runs the command several times after a warm-up run (none for the pytest and .ci/run rows), with HOME pointing at an empty folder. The machine has 8 cores, and the other six were partly busy with other work during the runs.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Median wall time
   * - ``make`` in a fresh clone (venv, pip install, one KLayout process for the PCells, nine cells with pictures)
     - 3
     - 10.7 s
   * - ``make`` again with nothing changed
     - 5
     - 0.01 s
   * - the 8-bit example unit array (GDS, netlist, picture) with its PCell cached
     - 5
     - 0.42 s
   * - the same with an empty PCell cache (one KLayout process)
     - 5
     - 2.57 s
   * - ``make check-guards`` (five cells)
     - 5
     - 0.69 s
   * - ``make check-antenna`` (five cells, two at once)
     - 5
     - 6.6 s
   * - ``signoff run signoff/mixer.toml`` whole (lock, drc, lvs and pex of five cells, three planted faults, spec table)
     - 3
     - 17.4 s
   * - ``pytest -q tests`` (220 tests)
     - 3
     - 72.7 s
   * - ``.ci/run`` whole
     - 3
     - 104.4 s (1 min 44 s)

One run of ``.ci/run`` in a fresh clone, timed with ``time`` around it under ``taskset -c 0,1``, took 1 min 54 s. The planned budget for the layout build and for drc, lvs, pex and lef of all cells is 15 CPU minutes, and the own tests have 5 CPU minutes. This release uses 0.5 CPU minutes for signoff and 1.3 CPU minutes for pytest. The benches, which hold most of the budget, are not built yet (gisqr:study:ci_budget in signoff/pending).

The unit studies of doc/primitives.rst (``make -C benches/mismatch``) run outside CI and took 37 s on one core.
