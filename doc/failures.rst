Design failures
===============

Each failure met while building the first cut, with its cause and the fix. Figures
are from the schematic netlists under ``signoff sim`` unless stated.

Bitcell pull-up leakage
-----------------------

A minimum-length PMOS leaks far more at the fast corner than the 0.25 um one.
With one bitcell pull-up at 0.15 um, the off pull-up of a cell holding a 0 leaks
3.7 nA (``cell_leakage`` at fast), above the 3.1 nA that the power-down budget
leaves each of the 256 cells. Both pull-ups are 0.25 um long, which brings the
cell to 0.10 nA. Every PMOS on VDDAO uses at least
0.25 um for the same reason. The short pull-up is kept as a planted fault against
the ``cell_leakage`` row.

Comparisons in ngspice control blocks
-------------------------------------

A ``let`` with ``>`` in a control block is taken as output redirection, so the
comparison wrote a file and the figure was wrong. Every comparison in the benches
uses ``gt`` and ``lt``.

Corners run side by side
------------------------

Two ``signoff sim`` runs at different corners wrote to the same default folder,
and one emptied the other's results. Runs in parallel each get their own
``--out`` folder.

Sequencer synthesis recipe
--------------------------

The Makefile called a Yosys script that the repository does not hold, while the
synthesis script is Tcl. The recipe now runs ``yosys -c synth/sequencer.tcl`` and
depends on that file, so a clean build makes the sequencer netlist.

Sequencer header outputs at slow
--------------------------------

``sequencer_block`` at slow found HDR_N and HDR_WEAK_N at 1.1 to 1.3 V where the
check expected a high level 2 ns after the entry edge and 1.5 ns after RST_N fell.
The kit's buffers take longer into the 200 fF header gates at 1.62 V and -20 C.
Nothing in the plan needs the headers to turn off within 2 ns, so the bench now
samples those levels 3.5 ns after the edge and 3 ns after RST_N. The sequence
itself was right at every corner run.

Whole-circuit run time
----------------------

The first smoke run at typical took 13.6 minutes of CPU for 145 ns. Two causes
added up. The default sparse solver was used, and the operating point of the
whole circuit failed plain Newton iteration and took about 100 s of gmin stepping.
The print step of 20 ps also capped the time step in quiet stretches. The
configuration now selects KLU, every whole-circuit bench starts with ``uic`` from
its ``.ic`` states and its reset, and the step is 100 ps. The same smoke deck
then took 3.0 minutes and still read back every bit. At typical, ``read_access``
gave 0.974 ns with a 20 ps step in 525 s and 0.983 ns with a 100 ps step in 226 s,
so we keep the 100 ps step, which errs on the slow side.

The first whole ``signoff run`` then took 55 minutes on 8 cores and 332
core-minutes, two thirds of it in the five march runs. The print step of 100 ps
still capped the largest time step between edges. The whole-circuit benches now
allow steps up to 1 ns, while error control still sets the step on every edge. Run
side by side at typical, ``smoke`` went from 297 s to 199 s and ``read_access`` from
302 s to 225 s, and read access moved from 0.983261 to 0.983296 ns. The next whole
run, in ``.ci/run`` on a clean clone, took 45 minutes on 8 cores and 252
core-minutes. That is still over the 30 minutes that CI aims at.

RD check on power-down entry
----------------------------

The wakeup bench first required RD below 0.2 V from 1 ns after the CLK edge at
which GUARD falls, and found 0.85 V at typical. GUARD itself falls 0.86 ns after
that edge, through the sequencer flop, its buffer and the guard wire, so RD had
only begun to fall. The case in the plan counts from GUARD's fall, and the bench
now times the window from GUARD's own 50% crossing. RD then stays below 12 mV.

Active power at typical
-----------------------

The first ``power`` run at typical gave 0.845 mW against the 0.8 mW limit. A copy
of that deck with a 0 V meter in the VDDP branch of each block type split the
459 uA from VDD as follows.

.. list-table::
   :header-rows: 1

   * - block
     - VDDP current (uA)
   * - phase_gen
     - 132
   * - wdecoder
     - 104
   * - rdecoder
     - 103
   * - precharge_sense
     - 65
   * - write_driver
     - 29
   * - input_flop
     - 22
   * - input_latch
     - 4

The two decoders drew 3.7 pJ a cycle against the 1.4 pJ in the plan's budget. The
write decoder had been given the read decoder's logical-effort sizes, although it
evaluates through the whole 5 ns low phase. It now has its own leaf cells,
``write_predecoder`` and ``write_row_driver``, with lines and rows near minimum
width and the read port's row enable path, so WLEN still falls well ahead of the
predecode precharge. The same ``power`` deck then gave 0.752 mW, and ``smoke``
read back every bit at all five corners. Clock-gating the WA and WD flops by WE,
the fallback in the plan, would save nothing here, since the power bench writes in
every cycle.
