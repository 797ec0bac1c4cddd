Transient step study
====================

Every whole-circuit bench runs ngspice with trapezoidal integration and a largest
time step of 100 ps. Error control still sets the step on every edge, and the cap
keeps the quiet stretches between edges from taking steps long enough to ring. We
chose this setting against a reference run with trapezoidal integration and a 20 ps
largest step, by two tests.

- Every cell's final state must agree. Each bench already counts any cell whose
  final state differs from the contents that its sequence implies.
- Read access must lie within 2% of the reference at every corner, and on the slow
  side, so that the figure never flatters the design.

Run
---

``make step_study`` (``scripts/step_study.py``) writes the benches once for each
setting with ``scripts/make_benches.py --method --max-step`` and runs them under
``signoff sim``. The figures below come from ``scripts/step_study.py -j 4`` on
commit 302c489, whose benches simulate the extracted read decoder and the rest of
the macro as schematic. That commit's script ran the march at the reference and at
Gear with 100 ps, the setting that we then meant to choose. CPU is user plus system
time of each run, with four runs side by side on 8 cores. The whole study took 41
minutes and 151 core-minutes.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - setting
     - read access (ns)
     - from 20 ps (%)
     - failures
     - cell failures
     - CPU (s)
   * - march
     - tt
     - trap, 20 ps
     -
     -
     - 0
     - 0
     - 2124
   * - march
     - tt
     - Gear, 100 ps
     -
     -
     - 0
     - 0
     - 1050
   * - powerup_vddao_first
     - slow
     - trap, 20 ps
     -
     -
     - 0
     - 0
     - 488
   * - powerup_vddao_first
     - slow
     - Gear, 100 ps
     -
     -
     - 0
     - 0
     - 202
   * - powerup_vddao_first
     - slow
     - trap, 100 ps
     -
     -
     - 0
     - 0
     - 159
   * - powerup_vddao_first
     - slow
     - Gear, 1 ns
     -
     -
     - 0
     - 0
     - 123
   * - read_access
     - tt
     - trap, 20 ps
     - 1.4364
     -
     - 0
     - 0
     - 445
   * - read_access
     - tt
     - Gear, 100 ps
     - 1.4544
     - +1.25
     - 0
     - 0
     - 200
   * - read_access
     - tt
     - trap, 100 ps
     - 1.4555
     - +1.33
     - 0
     - 0
     - 163
   * - read_access
     - slow
     - trap, 20 ps
     - 2.1681
     -
     - 0
     - 0
     - 466
   * - read_access
     - slow
     - Gear, 100 ps
     - 2.2042
     - +1.67
     - 0
     - 0
     - 213
   * - read_access
     - slow
     - trap, 100 ps
     - 2.1909
     - +1.05
     - 0
     - 0
     - 165
   * - read_access
     - fast
     - trap, 20 ps
     - 1.0970
     -
     - 0
     - 0
     - 465
   * - read_access
     - fast
     - Gear, 100 ps
     - 1.1082
     - +1.02
     - 0
     - 0
     - 217
   * - read_access
     - fast
     - trap, 100 ps
     - 1.1072
     - +0.93
     - 0
     - 0
     - 173
   * - read_access
     - sf
     - trap, 20 ps
     - 1.8092
     -
     - 0
     - 0
     - 448
   * - read_access
     - sf
     - Gear, 100 ps
     - 1.8298
     - +1.14
     - 0
     - 0
     - 189
   * - read_access
     - sf
     - trap, 100 ps
     - 1.8353
     - +1.44
     - 0
     - 0
     - 161
   * - read_access
     - fs
     - trap, 20 ps
     - 1.8140
     -
     - 0
     - 0
     - 431
   * - read_access
     - fs
     - Gear, 100 ps
     - 1.8407
     - +1.47
     - 0
     - 0
     - 183
   * - read_access
     - fs
     - trap, 100 ps
     - 1.8497
     - +1.97
     - 0
     - 0
     - 141
   * - smoke
     - tt
     - trap, 20 ps
     -
     -
     - 0
     - 0
     - 353
   * - smoke
     - tt
     - Gear, 100 ps
     -
     -
     - 0
     - 0
     - 151
   * - smoke
     - tt
     - trap, 100 ps
     -
     -
     - 0
     - 0
     - 129
   * - smoke
     - tt
     - Gear, 1 ns
     -
     -
     - 0
     - 0
     - 120
   * - smoke
     - tt
     - trap, 1 ns
     -
     -
     - 0
     - 0
     - 95

Findings
--------

- Trapezoidal integration with 100 ps reads 0.93% to 1.97% slow of the reference at
  the five corners, inside the 2% bound and on the slow side, and keeps every cell of
  the smoke and power-up runs. We take it for every whole-circuit bench. The CI run
  holds the march at this setting with its cell check at all five corners.
- Gear integration with 100 ps reads 1.02% to 1.67% slow, closer at slow and fs, for
  about a quarter more CPU. It is the setting to move to when a netlist change takes
  the trapezoidal one past 2%, as the schematic netlists of commit 9bf786a did at fs
  (``doc/failures.rst``).
- A 1 ns step kept every cell here with either method. An earlier run of the
  power-up case, on the periphery before its last repairs, flipped 13 cells with
  Gear and 1 ns while the 20 ps reference kept them, and the first cut's smoke run
  with trapezoidal integration and 1 ns left 53 cells in a state that nothing had
  written. A 1 ns step is therefore not used.

The wake-up, power and powerdown benches were not part of this study. They use
the same setting, and their cell checks hold them to the same test in every run.
