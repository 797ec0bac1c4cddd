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

Spurious cell flips with 1 ns steps
-----------------------------------

The whole-circuit benches let ngspice take steps of up to 1 ns with trapezoidal
integration, and each read back only the words that it wrote. With every cell's
final state printed, ``smoke`` at tt ended with 53 of the 256 cells in a state
that neither their initial state nor any write had set, while a run with a 20 ps
largest step kept all of them. Trapezoidal integration rang on the cell nodes as
VDDP ramped after RST_N. Every whole-circuit bench now counts any cell whose final
state differs from what its sequence implies as a failure.

We first took Gear integration with a 1 ns largest step, which kept every cell in
the study's runs. The power-up bench with VDDAO first at slow then flipped 13
cells in one step as VDDP rose after RST_N, while a 100 ps step kept them with
either method. The benches now use trapezoidal integration with a 100 ps largest
step (``doc/step_study.rst``).

Parallel runs killed for memory
-------------------------------

Seven whole-circuit runs and three block runs started side by side took the
machine's 24 GB, and the kernel killed five ngspice runs (exit code -9), which
signoff reported as runs with no value. Each whole-circuit run holds about 2.9 GB.
``.ci/run`` now sets ``signoff run -j`` from the available memory, and the step
study starts a run only when 3.6 GB are free.

Input pins on transmission gates
--------------------------------

With VDDP collapsed and the pins held high, WA, RA and WD forward-biased the PMOS
junctions of the input transmission gates into the VDDP well. At fast the pins
drew 177 uA and lifted VDDP to 1.48 V, while both rails together read 0.026 uA,
since the first powerdown bench held every pin low and counted only the rails.
Each flop and latch now takes its pin on a clocked inverter, so a pin touches only
gates, and the powerdown bench holds the pins high and in a mixed pattern and
counts every pin's current. At fast the whole figure is now 0.05 uA, with VDDP at
0.19 V.

RD pulsing on every read
------------------------

The output latch opened with the read phase while the bitline was still
precharged, so every read of a 1 took RD low and back up. On all 16 outputs this
set the bit-flipping power case at 0.956 mW against the 0.8 mW limit. A replica
read column, one read stack with its data gate tied on for each wordline, now
opens the latch once its own sense inverter trips, and the latch closes where it
did. With the phase clocks also sized to their loads, the same case drew 0.76 mW
at tt in a ``signoff sim`` run of the power bench on the schematic, before the read
decoder was drawn, and read access grew from 0.98 to 1.30 ns at tt and from 1.48 to
1.97 ns at slow.

Output latch state after a release
----------------------------------

After a power-down and release, RD showed whatever the output latches held until
the first read, all 16 outputs at the supply in the wakeup bench at tt. The latch
feedback now comes from the GUARD gate itself, so while GUARD is low the loop
holds the latch at 0, and RD stays below 4 mV from the release to the first read.

Negative power-down figure
--------------------------

The first powerdown bench that summed every source's average current gave
-0.030 uA at fast. The clock source's average over ten whole cycles is charge in
and charge out again, and its residue of about 0.08 uA came out with the wrong
sign for a current drawn. Each source now adds only the current it delivers, so a
residue can raise the figure but never lower it. The bench then gave 0.050 uA at
fast.

Step setting on the repaired netlists
-------------------------------------

The step study of commit 9bf786a, run on its schematic netlists, put trapezoidal
integration with a 100 ps step 2.10%, 2.03% and 2.91% slow of the 20 ps reference
at slow, sf and fs, outside the 2% that we hold the step to. The first study had
been run before the periphery repairs. Gear integration with the same step read
1.49% slow at slow and 1.83% at fs in ``signoff sim`` runs of the same netlists.
The study of commit 302c489, with the extracted read decoder, then put the
trapezoidal setting 0.93% to 1.97% slow at all five corners and Gear 1.02% to
1.67%, with Gear taking a quarter more CPU (``doc/step_study.rst``). The benches
stay with the trapezoidal setting, which meets the bound on the netlists in use and
keeps CI within its time. Gear with 100 ps is the setting to move to when a
netlist change takes the trapezoidal one past 2%.

Drawn read decoder too slow
---------------------------

The first drawing of the read decoder gave 1.10 ns from the read phase to the
wordline at slow, against the 0.8 ns of read_wordline_delay, where the schematic
gave 0.58 ns. The drawn wires were six to twelve times the 6 fF estimates, 73 fF on
WLEN alone. Both groups sat below the rows, every row's inputs reached across the
whole column bus, and the group strips were long, with fingers held to the row
pitch. Each of these ``signoff sim`` runs of ``decoder_block`` was made on the
working layout before commit 302c489.

- Group B moved above the rows, each row's stubs now stop at their own columns, and
  WLEN took the row track next to the gate contacts. Slow gave 1.03 ns.
- The sizing script took the extracted wire loads, and the decoder was resized from
  it. Slow gave 0.91 ns.
- The group strips took fingers up to 3 um tall, which shortened every group wire,
  and the replica sense moved next to the gate that it drives. Slow gave 0.79 ns.
- Group B's unused replica went, the line buffers and drivers went back to their
  first sizes for active power, the replica sense grew to three times the unit, and
  the line drivers took two tall fingers. Slow gave 0.746 ns in ``signoff run
  signoff/read_decoder.toml`` of commit 302c489, and tt and fast 0.517 and 0.411 ns.

Active power with the drawn decoder
-----------------------------------

Simulated with the extracted decoder, the power bench's worse case, reads of
all-ones words with writes alternating 0x0000 and 0xFFFF, drew 0.945 mW at tt
against the 0.8 mW of active_power, where the schematic had drawn 0.761 mW. In
every read six predecode lines and the replica discharge and precharge, with their
buffers and drivers, and the drawn wires on those lines, on WLEN, ph and pre_n are
three to six times the estimates. That run and the next two were ``signoff sim``
runs of the power bench at tt on the working layout before commit 302c489.

- Group B's replica line and row enable, which switched in every read for nothing,
  went. 0.902 mW.
- The line buffers and drivers went back from their logical-effort sizes to their
  first sizes, 2.08/4.16 and 2.72/5.44 um. 0.872 mW.
- The line drivers took two fingers instead of four, and the replica sense grew to
  three times the unit, which kept read_wordline_delay at 0.746 ns at slow. The CI
  run of commit b3a5372 gave 0.863 mW.

The row then stayed open in ``signoff/pending``. The dynamic predecoder's six
discharging lines set most of the decoder's charge, and the next savings seemed to lie
outside the decoder, in the phase clocks and the write port.

The model's block runs put a number on that. In the model bench's block deck at tt,
in the CI run of 5b01202 (schematic periphery, extracted decoder), a cycle with no
access draws 4.56 pJ from VDDP, since the phase clocks, the flops and latches and
both predecoders switch in every cycle. That is 0.46 mW of the 0.8 mW before either
port does anything. A read adds 3.66 pJ and a write of 16 flipping bits 2.08 pJ.

A copy of that deck with a supply for each block, the split deck below (``signoff
sim`` at tt on commit 4d134d6, not part of any bench), splits the charge of each kind
of cycle, in pJ:

.. list-table::
   :header-rows: 1

   * - block
     - idle cycle
     - write of 16 flipping bits
     - read of all ones
   * - phase_gen
     - 1.56
     - 1.82
     - 1.82
   * - rdecoder (extracted)
     - 1.97
     - 1.95
     - 2.68
   * - wdecoder
     - 0.83
     - 0.91
     - 0.83
   * - write drivers
     - 0.01
     - 1.29
     - 0.03
   * - precharge and sense, 16 columns
     - 0.00
     - 0.00
     - 2.14
   * - write flops
     - 0.19
     - 0.64
     - 0.22
   * - read latches
     - 0.00
     - 0.03
     - 0.38

The read decoder alone draws about 2 pJ in every cycle, read or not, because its
feet are the read phase clock and six lines, the replica and WLEN's wire switch
whatever RE is. Gating the feet with the latched RE would save that only in idle
cycles, which the power row does not have.

A second copy, with a supply for each of phase_gen's drivers, showed that its charge
goes into real loads. rpre_n, rph, wde and the two data flop clocks draw 0.15 to
0.26 pJ each, and half of rph's and rpre_n's load is the drawn decoder's wire.

The fourth attempt took charge out of six places. Each step was a ``signoff sim`` of
the split deck at tt on the working tree before commit 49c8d38, and the figures are
the deck's. ``signoff sim`` of the power bench at tt on the tree of that commit then
gave 0.783 mW for the flipping data and 0.739 mW for random data, and its CI run
gave the same.

- The write drivers no longer fight their own pull-ups (next note). The 16 drivers
  drew 0.90 pJ in a write of 16 flipping bits, down from 1.29 pJ.
- The two data devices of each write driver share one enable device, so wde sees 16
  gates instead of 32, and its driver went from 3.36 to 2.52 um. phase_gen's share
  of a write fell by 0.07 pJ.
- The read decoder's row gate pull-ups on pa and pb went to minimum width, since
  they only hold wl_n high in unselected rows, and the replica line's loads followed.
  The pull-up on WLEN kept its width (two notes on).
- The read decoder's line buffers and line drivers were skewed toward their timed
  edges, 1.04/4.16 and 2.72/2.72 um. With the row gates, the decoder's charge fell
  from 2.68 to 2.44 pJ in a read and from 1.97 to 1.69 pJ in an idle cycle.
- The write decoder's group B replica, kept only to load wph as group A did, went.
  ``write_row_enable`` now serves both groups, as the read decoder's row enable does.
  0.83 to 0.73 pJ a cycle.
- The read precharge falls two gates later (two notes on). Precharge and sense drew
  2.00 pJ in a read of all ones, down from 2.13 pJ.

The same changes took read_wordline_delay at slow from 0.746 to 0.714 ns, since the
row gates and line drivers now load the timed edges less.

Write drivers fighting their own pull-ups
-----------------------------------------

The cross-coupled write driver pulled a write bitline down through a stack about
three times the strength of the PMOS that held it up, and that PMOS stayed on until
the other line, raised by a minimum PMOS, had come up. Every flipping column drew
that crowbar current, and in the split deck the 16 drivers drew 1.29 pJ in a write
of 16 flipping bits.

Each pull-up now has a series PMOS on its own line's data, so it is off whenever its
line is to be pulled down and the pair drives only the line that stays high. The
drivers then drew 0.90 pJ. When the data changes without a write, both lines float at
their last levels, and the high one sags through the shared enable device, until the
next write drives them. No write wordline is open in that time.

Slow wordline release
---------------------

In the fourth attempt all three pull-ups of the read row gate first went to minimum
width. The selected wordline then fell later at the end of the read phase, the bitline
precharge met read stacks that were still on, and precharge and sense in the split
deck rose from 2.14 to 2.49 pJ in a read. The pull-up on WLEN went back to 1.09 um,
and only the two on the predecode lines stayed at minimum.

Bitline precharge into an open read stack
-----------------------------------------

The read precharge fell four gates after the read phase, and the read wordline takes
four gates to fall (WLEN gate, WLEN driver, row gate, wordline driver). In every read
the 16 bitline precharge devices therefore turned on while the read stacks still
conducted. The read precharge now takes its late edge from a ninth inverter of the
delay chain, two gates later, and precharge and sense in the split deck fell from
2.13 to 2.00 pJ in a read of all ones. The precharge still has the low phase less
ten gate delays.

Sequencer port budgets in the stock flow
----------------------------------------

The first run of ``flow/sequencer.sh`` (``signoff sim`` on the working tree before
commit 42b7a30) counted the 2.0 ns port budgets of PD, RST_N and the outputs from
the CLK pin. It missed setup by 24 ps at the slow Liberty, on the path from the
falling-edge register to CLAMP, because the clock tree adds 1.15 ns ahead of the
registers. The SDC now counts the budgets from the mean clock arrival at the
registers, as sign-off counts them, and the flow reads the SDC again once the tree
is built. The budgets themselves are unchanged.

Picoampere leakage in the model's block runs
--------------------------------------------

The first leakage deck of the model bench (``signoff sim`` at tt on the working tree
before commit 42b7a30, schematic cells and header) averaged the cell currents from
50 to 100 ns with a 0.5 ns largest step and ngspice's default current tolerance of 1
pA. The two cells draw about 9 pA each at tt, and the figures moved by a factor of
two when the header beside them was removed, which changes nothing but the step
history. The deck now sets the current tolerance to 0.1 fA, takes 0.1 ns steps and
averages from 300 to 400 ns, and the same change then moved the cells' figures by
under 1%.

Model parameter list
--------------------

The model's read bench overrode every parameter of the model, including the time
constant of VDDP under the weak header, which no block run measures, and Icarus
refused to bind it. The read bench now leaves that one at the model's default,
which the datasheet states.

Array taps too far apart
------------------------

The first array drawing had a strap column every eight cells. Magic's latch-up rules
(LU.2, LU.3) found 896 errors, since the middle cells sat 19 um from the nearest
tap where the rules allow 15 um. A strap column now stands before every four cells
and after the replica column, 20.9 um apart, and ``signoff run signoff/array.toml``
found no DRC error.

Read and write wordlines coupled in the array
---------------------------------------------

In the first extraction of the array the two wordlines of a row coupled with 9.6 fF,
42% of the read wordline's 22.7 fF, so every read kicked the write wordline of its
row. Both wordlines were taken to 0.14 um, widening only at their contacts, and the
write wordline moved 0.05 um away. The coupling fell to 7.4 fF and the read wordline
to 19.7 fF. In a whole-circuit run at fast the write wordline of a read row still
rises to about 0.10 V, held by its driver's NMOS, well below any write.

Read wordline load estimated from the gates alone
-------------------------------------------------

The read row drivers were to be made smaller, since the cells' 17 read access gates
are 7 um of gate where the drivers had been sized for 16 um. The first estimate of
the drawn wordline's wire was 9 fF, and the array's extraction gave 19.7 fF, 7.4 fF
of it to the write wordline. The whole load came to 32.5 fF against the 34.1 fF that
the drivers had been sized for, so the drivers kept their size and only the row
gate's NMOS stack went to the unit NAND3 width.

Abutted decoder and array joined only through the substrate
-----------------------------------------------------------

With the read decoder's rails pulled back from the array's edge, the first LVS of the
abutted pair found VSS of one block reaching the other only through the substrate,
since only the decoder's VSS was labelled. Both pieces are labelled now, and
``signoff/read_decoder.toml`` declares VSS as joined by the level above.

Write decoder wires and the drawn array in active power
-------------------------------------------------------

The write decoder is not drawn, and its predecode lines, replica line and WLEN
carried the first 6 fF estimates. Taken from the read decoder's extraction instead
(23 fF a predecode line, 34 fF on WLEN, 36 and 37 fF on ph and pre_n), the worst
pattern went from 0.829 to 0.909 mW at tt in a ``signoff sim`` of the power bench on
the schematic array. A static write predecoder brought it to 0.811 mW, but the
specification builds both ports' decoders around the footed dynamic predecoder, so
the write predecoder stayed dynamic. Precharge devices at minimum width, a smaller
RD driver, smaller wde and data flop clock drivers and minimum write row gates took
about 0.03 mW off, and the drawn array's wires, heavier than their estimates on every
bitline and wordline, added about the same. Those figures come from ``signoff sim`` of
the power bench at tt on the working trees before commit edf6489. With the dynamic
write predecoder back, the CI run of d226322 gave 0.814 mW for random data, 0.885 mW
for flipping data and 0.909 mW for the worst pattern, and both active-power rows stay
open in ``signoff/pending``.

Active power at the worst pattern
--------------------------------

With the drawn read decoder and array in every bench, the worst pattern drew 0.909 mW
and flipping data 0.885 mW in the CI run of d226322. A split of the periphery supply by
block, and then by the node that each PMOS charges, put most of the energy in the two
decoders, the phase clocks and the write bitlines, and found no large crowbar current,
so the cuts went into wire and gate loads. Each step below is a ``signoff sim`` of the
power bench at tt on the extracted array and decoder, as worst pattern, flipping data
and random data in mW, on the tree named. From commit 5144339 on, the two periodic
patterns are averaged over whole periods, so the flipping figure moved a little.

- The read decoder's strips stacked beside its rows, which cut its clock and predecode
  wires by about a quarter, and the write decoder's wire estimates taken from that
  extraction (commit 2d22c62): 0.866, 0.863 and 0.778.
- Minimum devices in the write predecoder, the write row enable at half its size, and
  smaller RD drivers and read literal buffers (commit 323d4d2): 0.841, 0.842 and 0.756.
- An equalizer between each column's write bitlines, pulsed in the high phase of a
  write cycle so that a flipping line would rise from half supply, was tried on that
  tree and taken back. The cross-coupled pull-up of the side whose data is 1 conducts
  as soon as the pair sits at half supply, so the pair charged from VDDP during the
  pulse, and every pattern drew more: 0.857, 0.860 and 0.772.
- The read decoder's line stages and row enable resized for energy within the read
  wordline delay (commit 51edf16): 0.805, 0.808 and 0.721.
- The phase generator's drivers sized to the lighter clock lines, and the write
  drivers' cross-coupled pull-ups at minimum (commit 0e3b103):
  0.792, 0.794 and 0.711. That meets the locked 0.8 mW at every pattern, but misses the
  0.72 mW aim by about 10%.

Row enables at power-up with VDD first
--------------------------------------

A PMOS from VDDP to each row enable's inverted node, whose gate is the VDDAO rail,
holds both row enables low while VDDAO is down. On the schematic array it moved the
highest read wordline at fast only from 0.213 to 0.209 V, because VDDP slews through
the strong header from 0.16 to 1.45 V in about 4 ns, every gate is in weak inversion
below about 0.95 V, and the read decoder's own WLEN and row nodes set the peak. With the
drawn array and the read decoder's narrower row gate, the same run gave 0.145 V with
the hold devices and the same without them (``signoff sim`` at fast on the working
tree before commit edf6489, with a static write predecoder that was later taken back),
so the hold devices cover only an enable left floating high, which the bench never
produces. The drawn array brought a failure of its own, in the next note.

Wordlines lifted by the VDDAO ramp
----------------------------------

In the drawn array each read wordline couples 4.3 fF to the VDDAO rail beside it and
about 3 fF to the cells' q and qb nodes, which rise with VDDAO. While VDDAO ramps,
nothing holds a wordline: the row driver has no VDDP, and the clamps' gate comes from
the sequencer and its buffer on VDDAO, which switch only near 1.2 V at slow. A plain
ngspice run of the powerup deck with VDDAO first at slow (the deck of ``make powerup``
on the working tree that became commit edf6489, with a few more nets saved) showed row 0's read wordline rising with
VDDAO to 0.26 V and its write wordline to 0.15 V, until CLAMP rose at 17 ns and pulled
both to 0 V. No cell held data yet, and none changed state after RST_N, but the runs
miss the 0.2 V that ``make powerup`` holds every wordline to. No fix has been tried. A
clamp gate that follows VDDAO from the first few hundred millivolts, or less coupling
to the rail, would be the places to start.

Cell margin bench with the supplies apart
-----------------------------------------

At the new crossing with VDD at 1.98 V and VDDAO at 1.62 V, every cell_margin sample
stopped with "write 0 ramp did not start from q=1" (``make crossings`` on commit
d226322). The bench checked the cell's start state and set its hold sweeps against
VDD, where the cell swings only to VDDAO. Both now use VDDAO, which changes nothing
where the two rails are equal, as at every CI corner.

Stacked decoder strips
----------------------

Two DRC errors came up while the read decoder's strips were restacked beside its rows,
both in ``signoff run signoff/read_decoder.toml`` on the working tree before the
restack was committed.

- Where two line pairs' VSS edges face each other 0.14 um apart, each rail's via pad on
  the VSS input line came 0.12 um from the other's, under the met1 spacing. One via now
  serves both rails, with the gap beside it filled in met1.
- The four group B columns share one met2 track. pb3 jogged to the height nearest its
  strip, which left its column end 0.08 um from pb2's. Each output now jogs to the
  crossing height toward the rest of its column.

Header banks off and clamps late at power-up
--------------------------------------------

Traces of ``make powerup`` at slow (plain ngspice copies of the run decks on commit
c0aa9a5) showed two causes. With VDD first and VDDAO at 0 V, both header bank gates rode
up with VDD to 0.7 to 0.9 V by coupling, so the banks barely conducted, VDDP crept to
0.35 V and every periphery node sat at no defined level. When VDDAO then ramped, the
read wordlines followed it to 0.385 V until CLAMP switched. With VDDAO first the
sequencer's outputs resolve only near 1.2 V of VDDAO, and no PMOS on VDDAO conducts
below about 1 V, so a pull-up on CLAMP alone gave 0.274 V against 0.287 V.

An inverter of VDDAO on VDD now pulls the weak bank's gate low until VDDAO passes about
0.9 V, so VDDP follows VDD and the row drivers hold their wordlines. Pulling the strong
bank's gate instead snapped VDDP up in 2 ns and gave 0.161 V. CLAMP now comes from a
buffer whose output stage is a NAND with RST_N and which carries about 1 pF of
accumulation coupling from VDDAO, so CLAMP follows nine tenths of the ramp. At half that
size the worst run gave 0.197 V, and with CLAMP tied to VDDAO 0.169 V. The coupling
device slowed CLAMP's edges at slow to 4.8 ns on the rise, and the output stage was
doubled, which gives 2.6 ns.

Read decoder sized for energy
-----------------------------

Three trials failed while the read decoder's line stages and row enable were cut for
energy, each a ``signoff sim`` of ``decoder_block`` on the extracted decoder before
commit 51edf16.

- Halving only the untimed devices, the row enable NAND's PMOS and the WLEN driver's
  NMOS, made wlen_n lighter, so WLEN rose sooner and its margin at slow fell from 0.277
  to 0.250 ns. The NAND's stack and the driver's PMOS went to 0.85 of their size with
  it, which gave 0.290 ns.
- The same cut delayed WLEN's fall at slow from 0.306 to 0.485 ns, and the wordline's
  from 0.598 to 0.812 ns, where the read precharge counts on the wordline being down.
  ``decoder_block`` times no falling edge, so it passed. The NAND's PMOS on ph and the
  driver's NMOS stayed near their size, which gives a 0.586 ns wordline fall.
- Buffers at half their size and pull-downs at half took read_wordline_delay at slow to
  0.779 to 0.795 ns, over the 0.78 ns that we keep under the 0.8 ns limit, and were
  backed off.

Datasheet read plot on the wrong read
-------------------------------------

The datasheet's plot titled as a read of 1 after 0 showed the read of 0 after 1 at word
15, with RWL0 flat and RD0 falling, in the plots drawn on commit d226322. The benches
had released RST_N one cycle earlier since the plot's window was chosen, which moved
both reads 10 ns earlier, and the window stayed at 54.5 to 57.5 ns. The window now
starts 0.5 ns before the CLK rise that precedes RD0's first rise, which is the read of
word 0 since RD0 reads 0 from the release, so it follows the bench's timing. The plot
drawn from the waveforms of commit c949e9e shows RWL0 rising, RBL0 falling and RD0
rising.

Step setting on the extracted array
-----------------------------------

The CI runs of commits 97589d6 and c6b41e3 ran every whole-circuit bench with
trapezoidal integration and a 100 ps largest step. The step study of commit f71965a,
the first on the extracted array, put that setting's read access 1.5% to 4.3% slow of
the 20 ps reference, past the 2% that we hold the step to at four corners. The error
came from the truncation error that ngspice allows on the bitline and output edges,
not from the step cap. A 300 ps cap with ngspice's own truncation factor of 7 read
2.2% to 4.3% slow, and the same cap with a factor of 3 read 0.2% fast to 1.0% slow.
The figure at 100 ps also moved by 2.5% at tt when the bench lost its trailing idle
cycle, while the 20 ps reference moved by under 0.01%. Benches whose figure is a delay
or a level now run with the factor of 3, and the others with ngspice's own, both with
the 300 ps cap and device bypass (``doc/step_study.rst``).

Worst power pattern's last cycle
--------------------------------

Cutting the trailing idle cycle from the power bench left the worst pattern's last
counted cycle with no inputs launched for a next cycle, where every cycle before it
launches a full flip of every pin. At 100 ps the worst pattern fell from 0.792 mW in the
CI run of c6b41e3 to 0.784 mW in the step study of f71965a. The idle cycle had
undercounted it too, since it launched idle inputs. The pattern now runs one cycle past
its window, whose inputs are launched inside the window as in every earlier cycle, and
the run stops at the window's end. A ``signoff sim`` of the power bench of commit
1cf5a81 at tt then gave 0.796 mW for the worst pattern.
