Power-up runs
=============

The macro has two supplies that may rise in either order. RST_N is held low until
both are in range and forces the powered-down state, so the wordline clamps hold
and READY stays low through any order of ramps. The two power-up benches check
that on the whole circuit.

Two additions keep the wordlines down before the sequencer's logic resolves, which
takes about 1.2 V of VDDAO at slow.

- With VDD first, an inverter of the VDDAO rail on VDD pulls the weak header bank's
  gate low (``header``, section BANK GATE HOLD WITHOUT VDDAO). VDDP then follows VDD
  through the weak bank, as at a wake-up, the row enables are held low by their hold
  devices in ``phase_gen``, and every row driver holds its own wordline. The pull-down
  lets go once VDDAO passes about 0.9 V.
- While VDDAO ramps, in either order, the clamp buffer (``clamp_buffer``) carries
  CLAMP up with the rail. Its output stage is a NAND with RST_N, so it cannot pull
  CLAMP down during a reset, and a PMOS of about 1 pF with its gate on VDDAO and its
  well on CLAMP couples nine tenths of the ramp onto the clamp gates. The clamps then
  turn on near their own threshold, about 0.9 V of VDDAO at slow.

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

The figures come from ``make powerup`` (``signoff sim signoff/abalone_file.toml`` of both
benches at slow and fast, four runs at a time) on commit 9e00f3d, with the extracted
array and read decoder and the rest of the macro as schematic, and with the tight
transient setting of ``doc/step_study.rst``. The same runs on commit 5853ec1, with a
100 ps largest step and ngspice's own truncation factor, gave the same figures within
3 mV.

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
     - 0
     - 0.137
     - 0.073
     - 0.120
     - 0.857
     - 1.607
   * - VDD
     - fast
     - 0
     - 0.129
     - 0.055
     - 0.175
     - 0.656
     - 1.961
   * - VDDAO
     - slow
     - 0
     - 0.184
     - 0.103
     - 0.021
     - 0.119
     - 1.606
   * - VDDAO
     - fast
     - 0
     - 0.150
     - 0.089
     - 0.017
     - 0.132
     - 1.961

No cell changed state after RST_N in any run, every cell was resolved before it, every
read returned its word, and READY rose with VDDP above 95% of VDD.

The same benches on commit d226322, before these additions, gave the figures below,
and both slow runs gave the same on commit c0aa9a5. Three of the four runs failed on
their wordlines.

.. list-table::
   :header-rows: 1

   * - first rail
     - corner
     - highest read wordline (V)
     - highest write wordline (V)
     - READY in reset (V)
   * - VDD
     - slow
     - 0.385
     - 0.223
     - 0.047
   * - VDD
     - fast
     - 0.142
     - 0.065
     - 0.176
   * - VDDAO
     - slow
     - 0.287
     - 0.167
     - 0.023
   * - VDDAO
     - fast
     - 0.232
     - 0.149
     - 0.020

Notes
-----

The traces below are plain ngspice runs of the signoff run decks, with a few more nets
saved, on the working tree after commit c0aa9a5 with the two additions in it, before the
active power trims. Like the results, they simulate the extracted array and read decoder
and the rest of the macro as schematic.

- With VDD first at slow, the read wordlines reached 0.385 V while VDDAO ramped. With
  VDDAO at 0 V both header bank gates rode up with VDD to 0.7 to 0.9 V, the banks barely
  conducted, and VDDP crept to only 0.35 V by the start of the VDDAO ramp. Every
  periphery node sat at an undefined level, so the row drivers held nothing, and the
  wordlines rose with VDDAO until CLAMP switched at about 1.3 V of it. In the trace with
  the weak bank's gate pulled low, VDDP reaches 1.0 V just after the VDD ramp and 1.3 V,
  with CLK running, by the start of the VDDAO ramp, and no wordline moves while VDDAO
  ramps. The highest read wordline, 0.141 V, now comes at 23 ns, as VDDP passes 1.0 V
  with the read row enable itself at 0.37 V.
- Pulling the strong bank's gate instead snapped VDDP from 0.13 to 1.55 V in 2 ns and
  gave 0.161 V at slow and 0.148 V at fast with VDD first. The weak bank charges VDDP
  more gently, as at a wake-up, and gave 0.141 and 0.137 V.
- With VDDAO first, VDDP stays near 0.1 V, so only the clamps can hold a wordline. Each
  read wordline couples 4.3 fF to the VDDAO rail beside it and about 3 fF to the cells'
  nodes, and follows about a fifth of the ramp. No PMOS conducts below about 1 V of
  VDDAO at slow, so the NAND stage alone, with its PMOS gated by RST_N, moved the slow
  peak only from 0.287 to 0.274 V. The coupling device does not depend on a threshold.
  With it at half the size, the slow peak was 0.197 V. In the trace at full size, the
  highest read wordline comes at 13 ns, with VDDAO at 0.90 V and CLAMP at 0.82 V.
- A plain ngspice run of the VDDAO-first deck at slow with CLAMP tied to VDDAO, a bound
  for any clamp gate on that rail, gave 0.169 V. The clamps' own threshold sets that
  floor, and the 0.184 V above leaves about 15 mV of margin to the 0.2 V limit at
  slow.
- The benches ramp each rail in 20 ns, far faster than a real supply. The coupled rise
  scales with the ramp rate, so a slower ramp lifts the wordlines less.
- The coupling device slows CLAMP's edges. In a block deck of both buffers at slow, each
  into 90 fF of clamp net, CLAMP crossed half of VDDAO 2.6 ns after its input on the
  rise and 1.3 ns after it on the fall, against 0.54 and 0.42 ns for ``aon_buffer``, and
  fell to 10% in 2.4 ns. The headers close a cycle after the clamps, and the first
  access after a release comes at the next rising edge, half a cycle after CLAMP starts
  to fall.
- In the same working tree, ``signoff sim`` of powerdown at fast, wakeup at slow, smoke
  at tt and read_access at slow ended with no failure and no cell in a wrong state. The
  power-down current went from 0.0545 to 0.0549 uA, while the wake-up time stayed at
  21.94 ns and the read access at 2.324 ns.
- With VDD first, VDDP now sits at 0.84 V at slow and 0.62 V at fast when RST_N rises.
  It leaks down after the headers close as VDDAO comes up.
- READY has no driver while VDDAO is at 0 V. In the traces with VDD first it rose with
  VDDP to 0.16 V at fast and 0.08 V at slow, and to 0.18 and 0.12 V as VDDAO ramped
  under a sequencer whose outputs have no defined level yet. Before the weak bank
  pull-down VDDP stayed low at slow, and READY reached only 0.05 V there. Both stay
  under the 0.2 V threshold.
