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

The figures come from ``make powerup`` (``signoff sim signoff/abalone_file.toml`` of
both benches at slow and fast, two runs at a time) on commit d226322, with the
extracted array and read decoder and the rest of the macro as schematic, and with
trapezoidal integration and a 100 ps largest step.

.. list-table::
   :header-rows: 1

   * - first rail
     - corner
     - failures
     - highest read wordline (V)
     - highest write wordline (V)
     - READY in reset (V)
     - VDDP before RST_N (V)
     - VDDP at READY (V)
   * - VDD
     - slow
     - 1
     - 0.385
     - 0.223
     - 0.047
     - 0.672
     - 1.591
   * - VDD
     - fast
     - 0
     - 0.142
     - 0.065
     - 0.176
     - 0.618
     - 1.947
   * - VDDAO
     - slow
     - 1
     - 0.287
     - 0.167
     - 0.023
     - 0.108
     - 1.589
   * - VDDAO
     - fast
     - 1
     - 0.232
     - 0.149
     - 0.020
     - 0.125
     - 1.946

No cell changed state after RST_N in any run, every cell was resolved before it, every
read returned its word, and READY rose with VDDP above 95% of VDD. Each failure is a
wordline over 0.2 V before the first access edge.

Notes
-----

- The case that failed before, VDD first at fast, now passes. On commit 49c8d38 its
  read wordlines reached 0.213 V while VDDP rose through the strong header with VDDAO
  at 0 V. The row enables now have a hold device each, a PMOS from VDDP to the
  enable's inverted node gated by the VDDAO rail, but a run without them gave the same
  0.145 V (``doc/failures.rst``). The drawn array's load and the decoder's narrower
  row gate keep that peak down.
- The three new failures come from the drawn array. Each read wordline couples 4.3 fF
  to the VDDAO rail beside it and about 3 fF to the cells' nodes, and nothing holds a
  wordline while VDDAO ramps, since the row drivers have no VDDP and CLAMP comes from
  the sequencer and its buffer on VDDAO. A plain ngspice run of the VDDAO-first deck at
  slow, with CLAMP and row 0's nets saved, showed both wordlines of row 0 following
  about a fifth of VDDAO up to 0.26 V and 0.15 V at 17 ns, where CLAMP switched and
  pulled them to 0 V. The cells hold no data then. The VDD-first runs, whose VDDAO
  ramps from 42 ns, were not traced. The miss is listed in ``signoff/pending``.
- With VDD first, the header drivers sit on the unpowered VDDAO, so the headers
  conduct and VDDP follows VDD until VDDAO rises and the reset turns them off.
  VDDP then leaks down slowly, which leaves 0.6 V on it at RST_N. Once VDDP is up,
  READY and GUARD read 0 and hold both row enables off.
- READY reaches 0.18 V during reset at fast with VDD first, as VDDAO ramps under a
  sequencer whose outputs have no defined level yet. It stays under the 0.2 V
  threshold.
