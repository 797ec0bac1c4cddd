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

The figures come from the runs of ``make powerup`` (``signoff sim
signoff/abalone_file.toml`` of both benches at slow and fast, here one bench and
corner at a time) on commit 49c8d38, with the extracted read decoder and the rest of
the macro as schematic, and with trapezoidal integration and a 100 ps largest step.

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
     - 0.134
     - 0.045
     - 0.651
     - 1.588
   * - VDD
     - fast
     - 1
     - 0.213
     - 0.177
     - 0.652
     - 1.954
   * - VDDAO
     - slow
     - 0
     - 0.067
     - 0.021
     - 0.087
     - 1.588
   * - VDDAO
     - fast
     - 0
     - 0.071
     - 0.019
     - 0.081
     - 1.954

Notes
-----

- With VDD first at fast, all 16 read wordlines passed 0.20 V, 0.213 V at the
  highest, 19.1 ns into the run, while VDDP rose behind the headers and VDDAO was
  still at 0 V. That is the one failure. No cell holds data before VDDAO rises, and
  no cell changed state afterwards, but the run misses the 0.2 V that we hold every
  wordline to, and it stays listed in ``signoff/pending``. On commit 37668f6 the same
  run gave 0.204 V. The row gates' pull-ups on the predecode lines went to minimum
  width for active power in 49c8d38 (``doc/failures.rst``), and they hold wl_n up a
  little less while every node rides at half of VDDP. With the decoder's schematic
  the run gave 0.138 V. Gear integration gave 0.203 V on commit 302c489.
- A copy of that bench with the row enable path probed (``signoff sim`` at fast on
  commit 699f0ff, whose circuits are those of 37668f6) shows why. VDDP stays under
  0.25 V until VDD reaches 1.5 V, then rises to 1.5 V in about 4 ns. Through that
  rise every node of the periphery rides at about half of VDDP, since no device yet
  has a defined level. At 19.0 ns, with VDDP at 0.92 V, the read enable sits at
  0.24 V, WLEN at 0.41 V, the row gate output at 0.57 V and RWL0 at 0.20 V. Half a
  nanosecond later, at 1.03 V, the row enable path has resolved and every wordline
  is back under 10 mV. The clamps cannot help, since CLAMP comes from VDDAO. Holding
  the wordlines lower here would take a change to the drawn row driver or to the
  headers' behaviour with VDDAO absent, and we have not made one.
- With VDD first, the header drivers sit on the unpowered VDDAO, so the headers
  conduct and VDDP follows VDD until VDDAO rises and the reset turns them off.
  VDDP then leaks down slowly, which leaves 0.6 V on it at RST_N. Once VDDP is up,
  READY and GUARD read 0 and hold both row enables off.
- READY reaches 0.18 V during reset at fast with VDD first, as VDDAO ramps under a
  sequencer whose outputs have no defined level yet. It stays under the 0.2 V
  threshold.
