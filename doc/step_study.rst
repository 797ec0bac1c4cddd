Transient step study
====================

Every whole-circuit bench runs ngspice with trapezoidal integration, a largest time
step of 300 ps and device bypass, which skips the evaluation of a device whose
terminals have not moved. The benches whose figure is a delay or a level (read access,
wake-up, the model's reference read and block deck, and the two power-up benches) take
a truncation error factor (``trtol``) of 3, which we call the tight setting. The others
(the march at both rates, smoke, power, power-down and the reset in flight) keep
ngspice's own factor of 7, the default setting. We chose these against a reference run
with trapezoidal integration and a 20 ps largest step, by three tests.

- Every cell's final state must agree. Each bench already counts any cell whose
  final state differs from the contents that its sequence implies.
- A delay must lie within 2% of the reference at every corner, and on the slow side,
  so that the figure never flatters the design.
- Active power must lie within 1% of the reference.

Run
---

``make step_study`` (``scripts/step_study.py``) writes the benches once for each
setting with ``scripts/make_benches.py``, whose options set the method, the largest
step, the truncation factor and bypass for every bench, and runs them under
``signoff sim``. The figures below come from ``scripts/step_study.py -j 5`` on commit
f71965a, which simulates the extracted array and read decoder and the rest of the
macro as schematic. CPU is user plus system time of each run, with five runs side by
side on 8 cores.

The reference power run of that study was killed for memory, when runs outside the
study started beside it. We ran it again alone with ``--settings trap_20ps --benches
power`` on commit 1ed1b72, whose power bench launches the worst pattern's next cycle
inside its window (``doc/failures.rst``). Its random and flipping patterns are those of
f71965a, and the flipping pattern gives the active power figure in both, so the table
holds the two runs at 100 ps and at the default setting to that figure. The default
setting on the power bench of 1ed1b72 read 0.71295, 0.79601 and 0.79612 mW for the
three patterns where the reference read 0.71281, 0.79697 and 0.79676 mW, at most 0.12%
apart (``signoff sim`` at tt).

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - setting
     - figure
     - from 20 ps (%)
     - failures
     - cell failures
     - CPU (s)
   * - power
     - tt
     - trap, 20 ps
     - 0.7970 mW
     - +0.00
     - 0
     - 0
     - 1351
   * - power
     - tt
     - trap, 100 ps
     - 0.7937 mW
     - -0.41
     - 0
     - 0
     - 495
   * - power
     - tt
     - default
     - 0.7960 mW
     - -0.12
     - 0
     - 0
     - 344
   * - wakeup
     - tt
     - trap, 20 ps
     - 21.1671 ns
     - +0.00
     - 0
     - 0
     - 568
   * - wakeup
     - tt
     - tight
     - 21.1710 ns
     - +0.02
     - 0
     - 0
     - 165
   * - wakeup
     - slow
     - trap, 20 ps
     - 21.9614 ns
     - +0.00
     - 0
     - 0
     - 599
   * - wakeup
     - slow
     - tight
     - 21.9794 ns
     - +0.08
     - 0
     - 0
     - 202
   * - wakeup
     - fast
     - trap, 20 ps
     - 20.7972 ns
     - +0.00
     - 0
     - 0
     - 567
   * - wakeup
     - fast
     - tight
     - 20.8023 ns
     - +0.02
     - 0
     - 0
     - 177
   * - wakeup
     - sf
     - trap, 20 ps
     - 21.6062 ns
     - +0.00
     - 0
     - 0
     - 738
   * - wakeup
     - sf
     - tight
     - 21.6127 ns
     - +0.03
     - 0
     - 0
     - 186
   * - wakeup
     - fs
     - trap, 20 ps
     - 21.5559 ns
     - +0.00
     - 0
     - 0
     - 742
   * - wakeup
     - fs
     - tight
     - 21.5700 ns
     - +0.07
     - 0
     - 0
     - 343
   * - march
     - tt
     - trap, 100 ps
     -
     -
     - 0
     - 0
     - 1055
   * - march
     - tt
     - default
     -
     -
     - 0
     - 0
     - 637
   * - read_access
     - tt
     - trap, 20 ps
     - 1.5433 ns
     - +0.00
     - 0
     - 0
     - 418
   * - read_access
     - tt
     - trap, 100 ps
     - 1.6093 ns
     - +4.28
     - 0
     - 0
     - 159
   * - read_access
     - tt
     - tight
     - 1.5527 ns
     - +0.61
     - 0
     - 0
     - 140
   * - read_access
     - tt
     - default
     - 1.5970 ns
     - +3.48
     - 0
     - 0
     - 115
   * - read_access
     - slow
     - trap, 20 ps
     - 2.3429 ns
     - +0.00
     - 0
     - 0
     - 460
   * - read_access
     - slow
     - trap, 100 ps
     - 2.4067 ns
     - +2.72
     - 0
     - 0
     - 153
   * - read_access
     - slow
     - tight
     - 2.3655 ns
     - +0.96
     - 0
     - 0
     - 146
   * - read_access
     - slow
     - default
     - 2.4377 ns
     - +4.04
     - 0
     - 0
     - 114
   * - read_access
     - fast
     - trap, 20 ps
     - 1.1695 ns
     - +0.00
     - 0
     - 0
     - 440
   * - read_access
     - fast
     - trap, 100 ps
     - 1.2026 ns
     - +2.83
     - 0
     - 0
     - 169
   * - read_access
     - fast
     - tight
     - 1.1760 ns
     - +0.55
     - 0
     - 0
     - 147
   * - read_access
     - fast
     - default
     - 1.2191 ns
     - +4.23
     - 0
     - 0
     - 113
   * - read_access
     - sf
     - trap, 20 ps
     - 1.9520 ns
     - +0.00
     - 0
     - 0
     - 444
   * - read_access
     - sf
     - trap, 100 ps
     - 1.9821 ns
     - +1.54
     - 0
     - 0
     - 172
   * - read_access
     - sf
     - tight
     - 1.9489 ns
     - -0.16
     - 0
     - 0
     - 155
   * - read_access
     - sf
     - default
     - 1.9953 ns
     - +2.22
     - 0
     - 0
     - 135
   * - read_access
     - fs
     - trap, 20 ps
     - 1.9801 ns
     - +0.00
     - 0
     - 0
     - 435
   * - read_access
     - fs
     - trap, 100 ps
     - 2.0400 ns
     - +3.03
     - 0
     - 0
     - 142
   * - read_access
     - fs
     - tight
     - 1.9983 ns
     - +0.92
     - 0
     - 0
     - 137
   * - read_access
     - fs
     - default
     - 2.0657 ns
     - +4.33
     - 0
     - 0
     - 111
   * - smoke
     - tt
     - trap, 20 ps
     -
     -
     - 0
     - 0
     - 376
   * - smoke
     - tt
     - trap, 100 ps
     -
     -
     - 0
     - 0
     - 134
   * - smoke
     - tt
     - tight
     -
     -
     - 0
     - 0
     - 119
   * - smoke
     - tt
     - default
     -
     -
     - 0
     - 0
     - 108

Findings
--------

- ngspice's own truncation factor sets the error, not the step cap. At 100 ps it
  put read access 1.54% to 4.28% slow of the reference, past the 2% bound at four
  corners, and at 300 ps 2.22% to 4.33%. The 100 ps setting had read 0.93% to 1.97%
  slow on commit 302c489, whose array was schematic. Its figure also moved by 2.5% at
  tt when the bench lost its trailing idle cycle. On the bench of commit c7d3697, which
  still had that cycle, the CI run of c6b41e3 read 1.5698 ns at 100 ps and a
  ``signoff sim`` at tt with 20 ps read 1.5433 ns, where the study's runs read 1.6093
  and 1.5433 ns.
- The tight setting reads between 0.16% fast (sf) and 0.96% slow (slow) of the
  reference, and wake-up within 0.08% at every corner. The 0.16% at sf is 3 ps, and
  the reference is no closer than that there. A ``signoff sim`` of read access at sf
  on commit 9e00f3d with a 10 ps largest step read 1.9488 ns, 3.2 ps under the 20 ps
  reference and 0.1 ps under the tight setting, so the tight setting lies on the slow
  side of the finer reference. The same run with a truncation factor of 2 read
  1.9599 ns and with 1 read 1.9527 ns, 0.40% and 0.04% over the 20 ps reference.
- The default setting keeps power within 0.12% of the reference and keeps every cell
  and every read of the march and smoke runs. The CI run holds the march at this
  setting with its cell check at all five corners.
- The march at tt took 637 s at the default setting and 1,055 s at 100 ps, the smoke
  run 108 s and 134 s, and read access 111 to 135 s at the default setting and 137
  to 155 s at the tight one.
- A 1 ns step is not used. An earlier run of the power-up case flipped 13 cells with
  Gear and 1 ns where the 20 ps reference kept them, and the first cut's smoke run
  with trapezoidal integration and 1 ns left 53 cells in a state that nothing had
  written (``doc/failures.rst``).

The powerdown and reset in flight benches were not part of this study. They use the
default setting, and their cell checks hold them to the first test in every run.
