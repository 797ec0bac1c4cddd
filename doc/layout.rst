Layout
======

Two blocks are drawn, the 16 x 16 array with its replica column and the read decoder.
Each has a short gdstk script under ``layout/`` and a configuration of kind analog
that checks it in Magic, KLayout and netgen, extracts its capacitance and holds one
locked row on the extracted netlist. ``make layout`` writes ``build/gds/array.gds``,
``build/gds/rdecoder.gds`` and ``build/gds/read_core.gds``, the two abutted. Every
bench of ``signoff/abalone_file.toml`` simulates both extractions, so no whole-circuit
figure uses the array's or the decoder's schematic any more. The write decoder, the
column periphery and the control blocks are still schematic with estimated wire loads.

Both blocks use the kit's logic row height of 2.72 um, the height of every
``sky130_fd_sc_hd`` cell, with rows mirrored in pairs so that neighbours share a rail.
Row r spans 2.72 r to 2.72 (r + 1) um, and the rail at 2.72 k um carries VSS for even k
in both blocks, VDDAO for odd k in the array and VDDP for odd k in the decoder.

Array
-----

.. image:: array_layout.png
   :width: 80%

.. image:: bitcell_layout.png
   :width: 60%

Both plots come from ``make array_plot``, the array whole and its cell alone, and
name the commit that drew them.

The bitcell is drawn once, as a standard cell would be, with its NMOS in one band above
the VSS rail and its two PMOS pull-ups in an n-well band below the VDDAO rail. The
devices have the widths and lengths of ``cells/bitcell.sp``.

- The latch and the write pair share one diffusion, in the order WBL, write access, q,
  pull-down, VSS, pull-down, qb, write access and WBLB. The pull-downs share their VSS
  contact, and the diffusion steps from 0.42 um to 0.84 um under them.
- The read stack has a diffusion of its own on the q side, with RBL at its outer end,
  so the read bitline touches only the read access device.
- The cross-coupling runs on li1 between the bands. The gate contacts stand in two
  rows, q below and qb above, so each link passes over the other node's gate line
  without meeting its contact.

The cell is 4.85 um wide and the array 91.35 um by 43.52 um. We kept every gap at or
above the rule with a few hundredths to spare, so the cell is about twice the width of
a tightly packed 8T cell. Its area was not a goal of this drawing.

The read and write wordlines run along the rows on met1, beside the rails, so each is
one straight wire that every cell contacts from below. Both are 0.14 um wide and widen
only at their contacts. WBL, WBLB and RBL run down the columns on met2 and drop to
their diffusion through a stacked via, so a bitline meets a wordline only where the two
cross at right angles.

The cells carry no taps. A strap column 1.5 um wide stands before every four cells and
after the replica column, five in all, each with a substrate tap to VSS, a well tap to
VDDAO in every row, and a met2 strap for each supply. Eight cells between straps put the
middle cells 19 um from a tap, past the 15 um of the latch-up rules, so the straps
stand every four cells.

The replica column's 16 read stacks stand as a 17th column beside bit 15, at the far end
of the read wordlines and before the last strap. Each is the bitcell's read stack in the
same geometry, orientation, well and rails, with its data gate tied to the VDDAO rail as
a stored 1 would drive it. Its latch area is empty, since the replica's schematic has no
devices there.

The bitcell has no configuration of its own. Its write and hold margins are DC figures
set by the device sizes alone, which a capacitance extraction would not change, and the
array's LVS holds every drawn size within 1% of ``cells/bitcell.sp``. The margin and
leakage rows therefore simulate the schematic cell, where the planted bitcell fault
acts.

Edge between the decoder and the array
--------------------------------------

The array abuts the decoder's right edge, wordline on wordline.

- Each read wordline leaves its decoder row on met1, 0.23 um wide and centred on the
  row's middle at 2.72 r + 1.36 um, which mirroring keeps, and continues into the array
  at the same place.
- Both blocks keep everything else 0.7 um clear of the shared edge. A VDDP rail never
  meets a VDDAO rail, and the decoder's VDDP well ends 6.0 um from the array's VDDAO
  well, where the rules ask 1.27 um.
- ``layout/rdecoder.py`` stops if any shape of a row but the wordline passes the
  clearance.

The two blocks' VSS rails therefore do not meet at the edge. The level above joins them,
and ``signoff/read_decoder.toml`` says so with ``joined = ["vss"]`` on ``read_core``.
The array's right edge keeps the same clearance for the write decoder, crossed only by
the write wordlines. The decoder's strips stand beside its rows and within their height,
so the pair is as tall as the rows.

Read decoder
------------

.. image:: rdecoder_layout.png
   :width: 60%

The plot comes from ``make layout_plot`` and names the commit that drew it.

Floor plan
~~~~~~~~~~

The decoder is 62.0 um wide and 44.0 um tall, the height of its 16 rows with their outer
rails. From the left it holds the input lines, the ten strips in one stack, the output
jogs, and the rows. The row cell's bus region, left of its devices, carries the two
supply straps and the columns.

- The eight predecode lines stand in mirrored pairs that share their VDDP rail and
  their n-well. Ten strips at the 4.7 um group pitch would stand 46.7 um tall, and the
  pairs bring the stack to 43.9 um. Facing VSS edges stand 0.14 um apart, which keeps
  the wells 1.38 um apart.
- Each group B line stands as near as it can to the four rows that it selects, so its
  column spans little more than those rows, 6.9 to 8.1 um, and the four columns share
  one track. Each group A line reaches a row in every quarter, so its column spans
  twelve rows wherever its strip stands, and the A lines fill the places between.
- The row enable and the replica line take no address and stand on top, so each
  literal ends at the highest strip that uses it.
- Every input enters on a met2 line labelled at the bottom edge, and each line ends at
  its last via. VSS and VDDP run next to the strips, so the strip rails cross no other
  input. ph and pre_n reach every strip and switch in every cycle, so they come next,
  and their stubs cross only the two supply lines.
- The strips' outputs cross the bus region on met1 at 0.96 um or 1.76 um within a row,
  halfway between the row's own tracks, where no rail or stub of a row lies. Each output
  jogs on met1, just before the rows, to the nearest such height toward the rest of its
  column.
- The replica column runs from the replica strip down past the row enable until it is
  as long as the longest predecode column, 33.0 um, and it carries the same four
  row-gate loads, in the enable strip.
- The row cell is drawn once and placed 16 times. The level above drops each row's vias
  onto its own pa and pb columns and draws the short stubs to them. The clamp line runs
  down the rows over the clamps.
- Two wires join the strips' supplies to the rows'. The bottom strip's VSS rail runs on
  into row 0's. The top strip's VDDP rail climbs to met2 before the rows, since row 15's
  VSS rail lies at the same height in the bus region, and meets the VDDP strap.

The row enable strip is 28.2 um wide against the line strips' 17.1 um, and it sets where
the rows start, so the line strips' outputs cross about 11 um of empty space on met1.

One replica line serves both groups, since every predecode line is the same gate with
the same load. The first drawing kept a second replica and row enable in group B, as
the schematic then had, and they switched in every read for nothing.

Strips
~~~~~~

Every device sits in a band between a VSS rail along the bottom of its strip and a VDDP
rail along the top, with its gate contacts below the band. The line strip's n-well runs
up to its VDDP edge, where the mirrored strip of its pair meets it. Gates and source and
drain regions sit at a 0.70 um pitch, a little wider than the rules need, so that a
gate's local interconnect can run up over the gate to whichever met1 track carries its
net. Each strip's nets run on horizontal met1 tracks, at most one net a track, and the
script stops if two nets on one track would touch.

The rows hold fingers up to 1.65 um tall to keep the 2.72 um pitch. The group strips
have no pitch to keep, so their fingers reach 3 um and the strips stay short, which
keeps the line, buffer and row enable wires short.

Sizes
~~~~~

The sizes come from ``scripts/logical_effort.py`` (``doc/decoder_sizes.txt``, from
``make sizes`` on commit 0683f18), run with the wire loads of the extracted layout of
the stacked floor plan. Each read wordline carries the read access
gates of 16 cells and the replica stack, 0.42 um each, and 21.8 fF of wire in the
abutted pair, 19.7 fF of it in the array and 7.4 fF of that coupled to the write
wordline of the same row. That is 32.5 fF in all, against the 34.1 fF of 16 gates of
1.0 um and 10 fF that the row driver was first sized for, so the row driver keeps its
size.

The stacked floor plan left the wordlines as they were and lightened the predecode
lines, the replica line, ph and pre_n. Six of the eight predecode lines and the replica
line discharge and recharge in every read, with their dynamic nodes, buffers and
drivers, so we cut the line stages and the row enable below the script's sizes as far
as the read wordline delay allowed. The replica line keeps the predecode line's sizes
and load, so it still times WLEN. Eight stages depart from the script's sizes.

.. list-table::
   :header-rows: 1

   * - stage
     - logical effort (um, n/p)
     - drawn (um, n/p)
     - reason
   * - replica_sense
     - 0.84 / 1.68
     - 1.26 / 2.52
     - its stage was the slowest on the extracted netlist, and the extra gate adds
       little to the replica line's load
   * - line_dynamic
     - 1.68 data and foot, 0.84 precharge
     - 1.00 data and foot, 0.42 precharge
     - the data devices shrink with the buffer that loads them, the nine feet load ph
       and the nine precharge devices load pre_n, which has the whole low phase
   * - line_buffer
     - 2.43 / 4.85
     - 0.42 / 2.91
     - six lines discharge in every read, so every size below logical effort saves
       charge, and only the buffer's rise and the driver's fall are timed
   * - line_driver
     - 4.10 / 8.19
     - 1.90 / 1.00
     - as the buffer, and the line only recovers in the low phase
   * - wlen_nand3
     - 4.08 / 2.72
     - 3.49 / 1.37 on done and en, 2.74 on ph
     - the lighter line stages made the replica path faster, and the smaller stack
       keeps wlen_margin where it was. ph ends the phase before done or en falls,
       so only its pull-up keeps the full width
   * - wlen_driver
     - 5.43 / 10.86
     - 4.15 / 9.40
     - the PMOS sits below its size with the stack, for the same margin. The NMOS
       drops WLEN at the phase end as soon as before, since its gate is lighter
   * - row_nand3
     - 1.60 / 1.07
     - 1.26 / 0.42 on pa and pb, 1.09 on WLEN
     - the stack at the unit NAND3 width saves 0.09 pJ a read for 18 ps at slow. The
       pull-ups on pa and pb only hold wl_n high in unselected rows, and the one on
       WLEN releases the wordline ahead of the bitline precharge
   * - row_driver
     - 1.91 / 3.82
     - 1.99 / 3.98
     - sized for the first estimate of the wordline load, within 4% of the drawn
       load's size

We ran ``decoder_block`` on the extracted decoder at each corner with both sets of
sizes. Against the sizes fitted for the older, longer lines, it drew 15% less energy a
read from the decoder's own supply at each corner, 1.985 against 2.336 pJ at tt. The
decoder's gates on ph fell from 22.0 to 15.2 um and those on pre_n from 7.6 to 3.8 um,
which the phase generator drives but the bench does not count. The read wordline delay
rose by 31 ps at tt and 47 ps at slow, and wlen_margin grew at every corner. A copy of
the deck that also timed the falling edges found row 0's wordline down 0.586 ns after
ph fell at slow, against 0.598 ns with the old sizes, so the wordline releases no later
than it did.

.. list-table::
   :header-rows: 1

   * - corner
     - read_wordline_delay (ns)
     - wlen_margin (ns)
     - read energy (pJ)
   * - tt
     - 0.532, was 0.501
     - 0.198, was 0.190
     - 1.985, was 2.336
   * - slow
     - 0.772, was 0.725
     - 0.290, was 0.277
     - 1.571, was 1.850
   * - fast
     - 0.419, was 0.396
     - 0.156, was 0.151
     - 2.595, was 3.055

The keeper stays long and minimal. At half supply on the line it carries 3.3% of one
data branch's current at slow and 5.1% at fast, against 1.8% and 3.0% with the wider
branch, and a line held in contention settles at 11 mV at slow and 29 mV at fast.

Checks and figures
------------------

The array's figures come from the CI run of commit d226322, whose ``signoff run
signoff/array.toml`` ended in ``SIGNOFF PASS``. The read decoder's and the abutted
pair's come from ``signoff run signoff/read_decoder.toml`` on a working tree whose
decoder script and schematic are those of commit 51edf16, with the strips stacked
beside the rows and the line stages and row enable resized, which ended in ``SIGNOFF
PASS``. Both rows are on the extracted netlists, capacitance only, so the 16 columns of
the array land within 1 ps of each other.

.. list-table::
   :header-rows: 1

   * - check
     - array
     - rdecoder
     - read_core, the two abutted
   * - DRC, Magic's full rules and the kit's KLayout deck
     - no error
     - no error
     - no error
   * - LVS, netgen against the schematic
     - match, 2,080 devices
     - match, 243 devices
     - match, 2,323 devices, VDDP and VDDAO apart
   * - area (um2)
     - 4,012
     - 2,728
     - 6,748
   * - planted fault
     - ``read_stack_narrow``, the read stack drawn 0.38 um for 0.42 um, caught by LVS
     - ``row_stack_narrow``, the row NAND stack drawn 1.16 um for 1.26 um, caught by
       LVS
     - none

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - read_bitline_delay, selected read wordline at half supply to the slowest
       column's sense output at half supply, reading a 1 in every column
     - 0.5 ns
     - 0.249 ns
     - 0.423 ns
     - 0.174 ns
   * - read_wordline_delay, read phase to the selected read wordline
     - 0.8 ns
     - 0.532 ns
     - 0.772 ns
     - 0.419 ns

``bitline_block`` drives row 15 of the extracted array through a row driver of the
drawn size, loads every column with its ``precharge_sense``, and prints its figure only
when every crossing was found and all 256 cells kept their states. Its 10 ps largest
step reads about 1% slow of a 2 ps one at slow (0.423 against 0.418 ns in ``signoff
sim`` of the deck at slow on the working tree before commit daaf34e). ``decoder_block`` loads each read wordline with
the 17 access gates and the array's 19.7 fF. With group B above the rows, in the CI run
of d226322, the decoder was 5,614 um2 and read_wordline_delay read 0.511, 0.740 and
0.403 ns.

Extracted wire capacitance
--------------------------

``signoff extract`` of each configuration gave these totals for each net's wire, the
sum of its capacitors with every coupling counted to ground, beside the estimates that
the schematic carried. The array's come from commit daaf34e.

.. list-table::
   :header-rows: 1

   * - net
     - estimate (fF)
     - extracted (fF)
   * - read wordline in the array
     - 8
     - 19.6 to 19.7, 7.4 of it to the write wordline and 4.3 to the VDDAO rail
   * - write wordline in the array
     - 8
     - 22.5 to 22.6
   * - read bitline
     - 5
     - 9.2
   * - replica bitline
     - 5
     - 8.8
   * - WBL and WBLB
     - 5
     - 8.1 and 9.1 to 9.2

The decoder's come from ``signoff extract`` of the stacked floor plan of commit fa9aa72,
before its line stages and row enable were resized, which moved no net below by more
than 0.4 fF, beside the earlier floor plan of commit c0aa9a5, with group A and the row
enable below the rows and group
B above them. The rows are the same cells in both, so WLEN, which reaches a row gate in
every row along a track beside the VSS rail, keeps nearly all of its wire.

.. list-table::
   :header-rows: 1

   * - net
     - estimate (fF)
     - groups below and above (fF)
     - stacked beside the rows (fF)
   * - WLEN
     - 6
     - 33.7
     - 33.3
   * - pa0 to pa3
     - 6
     - 20.9 to 22.8
     - 18.0 to 18.7
   * - pb0 to pb3
     - 6
     - 17.6 to 26.6
     - 15.8 to 16.5
   * - replica line
     - 6
     - 21.4
     - 16.1
   * - ph and pre_n
     - none
     - 35.6 and 36.8
     - 20.3 and 26.3
   * - a0, a0b, a1, a1b
     - none
     - 6.3 to 7.5
     - 6.8 to 8.3
   * - a2, a2b, a3, a3b
     - none
     - 12.9 to 17.1
     - 6.7 to 8.8
   * - en and clamp
     - none
     - 8.9 and 14.5
     - 8.1 and 12.2
