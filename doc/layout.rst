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

The plot comes from ``make array_plot`` and names the commit that drew it.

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
the write wordlines. The decoder is twice the rows' height, and its line strips are to
be stacked beside the rows when the macro is assembled, which is listed in
``signoff/pending``.

Read decoder
------------

.. image:: rdecoder_layout.png
   :width: 60%

The plot comes from ``make layout_plot`` and names the commit that drew it.

Floor plan
~~~~~~~~~~

- Group A lies below the rows. The strip next to the rows holds the row enable: the
  replica sense, the WLEN gate and driver and the replica line's four row-gate loads.
  Lines 3 to 0 follow, and the replica line sits in the strip farthest from the rows.
- Group B's four lines lie above the rows, so both groups' lines run the height of the
  rows and no group is far from them.
- Every predecode line, the replica line and WLEN leave their strips on met2 columns
  between the groups and the rows, and run along the rows. The replica column starts
  farther out than any line and runs to the far end of the rows, so its wire is at least
  as long as the longest predecode line's, and it carries the same four row-gate loads.
- The row cell is drawn once and placed 16 times. The level above drops each row's vias
  onto its own pa and pb columns and draws the short stubs to them.
- The address literals, ph, pre_n, en, vddp and vss come in on met2 lines at the left,
  labelled at the bottom edge. The clamp line runs down the rows over the clamps.

One replica line serves both groups, since every predecode line is the same gate with
the same load. The first drawing kept a second replica and row enable in group B, as
the schematic then had, and they switched in every read for nothing.

Strips
~~~~~~

Every device sits in a band between a VSS rail along the bottom of its strip and a VDDP
rail along the top, with its gate contacts below the band. Gates and source and drain
regions sit at a 0.70 um pitch, a little wider than the rules need, so that a gate's
local interconnect can run up over the gate to whichever met1 track carries its net.
Each strip's nets run on horizontal met1 tracks, at most one net a track, and the
script stops if two nets on one track would touch.

The rows hold fingers up to 1.65 um tall to keep the 2.72 um pitch. The group strips
have no pitch to keep, so their fingers reach 3 um and the strips stay short, which
keeps the line, buffer and row enable wires short.

Sizes
~~~~~

The sizes come from ``scripts/logical_effort.py`` (``doc/decoder_sizes.txt``), run
with the wire loads of the extracted layout. Each read wordline carries the read access
gates of 16 cells and the replica stack, 0.42 um each, and 21.8 fF of wire in the
abutted pair, 19.7 fF of it in the array and 7.4 fF of that coupled to the write
wordline of the same row. That is 32.5 fF in all, against the 34.1 fF of 16 gates of
1.0 um and 10 fF that the row driver was first sized for, so the row driver keeps its
size. Five stages depart from the script's sizes.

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
   * - line_buffer
     - 2.52 / 5.04
     - 1.04 / 4.16
     - six lines discharge in every read, so every size below logical effort saves
       charge, and only the buffer's rise and the driver's fall are timed
   * - line_driver
     - 4.52 / 9.04
     - 2.72 / 2.72
     - as the buffer
   * - row_nand3
     - 1.60 / 1.06
     - 1.26 / 0.42 on pa and pb, 1.09 on WLEN
     - the stack at the unit NAND3 width saves 0.09 pJ a read for 18 ps at slow. The
       pull-ups on pa and pb only hold wl_n high in unselected rows, and the one on
       WLEN releases the wordline ahead of the bitline precharge
   * - row_driver
     - 1.91 / 3.81
     - 1.99 / 3.98
     - sized for the first estimate of the wordline load, within 4% of the drawn
       load's size

Checks and figures
------------------

The figures below come from the CI run of commit d226322, whose ``signoff run
signoff/array.toml`` and ``signoff run signoff/read_decoder.toml`` both ended in
``SIGNOFF PASS``. Both rows are on the extracted netlists, capacitance only, so the
16 columns of the array land within 1 ps of each other.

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
     - match
     - match, VDDP and VDDAO apart
   * - area (um2)
     - 4,012
     - 5,614
     - 13,954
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
     - 0.511 ns
     - 0.740 ns
     - 0.403 ns

``bitline_block`` drives row 15 of the extracted array through a row driver of the
drawn size, loads every column with its ``precharge_sense``, and prints its figure only
when every crossing was found and all 256 cells kept their states. Its 10 ps largest
step reads about 1% slow of a 2 ps one at slow (0.423 against 0.418 ns in ``signoff
sim`` of the deck at slow on the working tree before commit daaf34e). ``decoder_block`` loads each read wordline with
the 17 access gates and the array's 19.7 fF.

Extracted wire capacitance
--------------------------

``signoff extract`` of each configuration gave these totals for each net's wire,
coupling included, beside the estimates that the schematic carried. The array's come
from commit daaf34e and the decoder's from commit 49c8d38, whose wires the later
changes left in place.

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
   * - WLEN
     - 6
     - 33.8
   * - predecode lines
     - 6
     - 17.8 to 26.9
   * - replica line
     - 6
     - 21.4
   * - ph and pre_n
     - none
     - 35.6 and 36.7
