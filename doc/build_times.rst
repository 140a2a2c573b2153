Build and sign-off times
========================

These times were taken on commit 07637a3, in a fresh clone with an empty HOME, on 2026-12-22. The machine has 8 cores. The 2-core column ran the same commands under ``taskset -c 0,1``, because the 2-core machine is the binding case of the time budget. Each figure comes from one run of the command named, timed with ``date`` around it.

.. list-table::
   :header-rows: 1

   * - Command
     - 8 cores
     - 2 cores
   * - ``make`` in a fresh clone (venv, pip install, one KLayout process for the PCells, three cells with pictures)
     - 10.1 s
     - 10.1 s
   * - ``make`` again with nothing changed (make finds nothing to do)
     - 0.0 s
     - 0.0 s
   * - ``make`` after touching specs/mixer_2g45.toml (cells rebuilt from the PCell cache, no KLayout process)
     - 0.5 s
     - 0.5 s
   * - ``signoff run signoff/mixer.toml`` whole (lock, drc, lvs and pex of lo_pair and rf_pair, two planted faults, spec table)
     - 7.4 s
     - 10.7 s
   * - ``.ci/run`` whole (make, 60 pytest tests, signoff run, pending list)
     - 49.0 s
     - 54.9 s

The planned budget for the layout build and for drc, lvs, pex and lef of all cells is 15 CPU minutes. This release uses well under one minute of it. The benches, which hold most of the budget, are not built yet (gisqr:study:ci_budget in signoff/pending).
