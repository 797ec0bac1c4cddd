Power-up runs
=============

The macro has two supplies that may rise in either order. RST_N is held low until
both are in range and forces the powered-down state, so the wordline clamps hold
and READY stays low through any order of ramps. The two power-up benches check
that on the whole circuit.

Each bench ramps one rail from 0 V over 20 ns from 2 ns, and the other over 20 ns
from 42 ns, with CLK running at 100 MHz throughout and every other pin low. RST_N
rises 0.3 ns after the ninth edge (85.3 ns), after the later rail. The cells hold
no data before VDDAO rises, so a 0.1 V ``.ic`` offset on one node of each cell
picks its state. Two writes and two reads follow once READY is high. A run fails
if any of these holds:

- a read or write wordline passes 0.2 V before the first access edge,
- a cell is unresolved just before RST_N rises, or any cell but the two written
  words ends in another state than it held then,
- READY passes 0.2 V while RST_N is low, or VDDP is below 95% of VDD when READY
  first rises,
- a read returns wrong data.

Results
-------

The figures come from ``make powerup`` (``signoff sim signoff/abalone_file.toml
powerup_vdd_first powerup_vddao_first --corner slow,fast``) on the schematic
netlists of commit 998e962, with trapezoidal integration and a 100 ps largest step.

.. list-table::
   :header-rows: 1

   * - first rail
     - corner
     - failures
     - highest wordline (V)
     - READY in reset (V)
     - VDDP before RST_N (V)
     - VDDP at READY (V)
   * - VDD
     - slow
     - 0
     - 0.133
     - 0.050
     - 0.713
     - 1.620
   * - VDD
     - fast
     - 0
     - 0.138
     - 0.177
     - 0.609
     - 1.943
   * - VDDAO
     - slow
     - 0
     - 0.065
     - 0.021
     - 0.103
     - 1.621
   * - VDDAO
     - fast
     - 0
     - 0.064
     - 0.019
     - 0.093
     - 1.943

Notes
-----

- With VDD first, the header drivers sit on the unpowered VDDAO, so the headers
  conduct and VDDP follows VDD until VDDAO rises and the reset turns them off.
  VDDP then leaks down slowly, which leaves 0.6 to 0.7 V on it at RST_N. The
  wordlines stay low meanwhile, because READY and GUARD read 0 and hold both row
  enables off.
- READY reaches 0.18 V during reset at fast with VDD first, as VDDAO ramps under a
  sequencer whose outputs have no defined level yet. It stays under the 0.2 V
  threshold.
- With Gear integration and a 1 ns step, the VDDAO-first run at slow flipped 13
  cells as VDDP rose after RST_N. A 100 ps step of either method kept every cell,
  and the benches now use trapezoidal integration with 100 ps
  (``doc/step_study.rst``).
