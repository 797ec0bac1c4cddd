Read decoder layout
===================

The read decoder, ``rdecoder``, is the one block drawn so far. ``layout/rdecoder.py``
draws it with gdstk on the kit's layers, and ``make layout`` writes
``build/gds/rdecoder.gds``. ``signoff/read_decoder.toml`` checks the drawing in Magic,
KLayout and netgen, extracts its capacitance and holds the read_wordline_delay row on
the extracted netlist. Every bench of ``signoff/abalone_file.toml`` simulates the same
extracted netlist, so no figure of the macro uses the decoder's schematic any more.

.. image:: rdecoder_layout.png
   :width: 60%

The plot comes from ``make layout_plot`` on commit 49c8d38.

Row pitch
---------

The 8T cell is not drawn yet. Drawn under the kit's ordinary logic rules in the manner
of a standard cell, with its NMOS and PMOS in two bands between a VSS rail and a VDDAO
rail and its wordlines crossing it in metal, it takes the kit's logic row height of
2.72 um, the height of every ``sky130_fd_sc_hd`` cell. The array's rows therefore sit
at a 2.72 um pitch, mirrored in pairs so that neighbours share a rail.

The decoder's rows use the same pitch and the same mirroring. Each wordline leaves its
row on met1 on the array side, on the row's middle track, so the wordlines keep the
2.72 um pitch whichever way a row is turned.

Floor plan
----------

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
------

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
-----

The sizes come from ``scripts/logical_effort.py`` (``doc/decoder_sizes.txt``), run
with the wire loads of the extracted layout in place of the first estimates of 6 fF.
Four stages depart from it.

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
     - 2.53 / 5.06
     - 1.04 / 4.16
     - six lines discharge in every read, so every size below logical effort saves
       charge, and only the buffer's rise and the driver's fall are timed
   * - line_driver
     - 4.55 / 9.10
     - 2.72 / 2.72
     - as the buffer
   * - row_nand3
     - 1.64 / 1.09
     - 1.64 / 0.42 on pa and pb, 1.09 on WLEN
     - the pull-ups on pa and pb only hold wl_n high in unselected rows, and each one
       loads a predecode line. The pull-up on WLEN releases the wordline ahead of the
       bitline precharge and keeps its size.

Checks
------

``signoff run signoff/read_decoder.toml`` in the CI run of commit 49c8d38 ended in
``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, Magic's full rules and the kit's KLayout deck
     - no error
   * - LVS, netgen against ``cells/rdecoder.sp``
     - match, 307 drawn devices
   * - area
     - 5,575 um2
   * - planted fault ``row_stack_narrow``
     - caught by LVS

Extracted wire capacitance
--------------------------

``signoff extract signoff/read_decoder.toml rdecoder`` on commit 49c8d38 gave these
totals for each net's wire, coupling included, beside the estimates that the
schematic carried.

.. list-table::
   :header-rows: 1

   * - net
     - estimate (fF)
     - extracted (fF)
   * - WLEN
     - 6
     - 33.8
   * - predecode lines
     - 6
     - 17.8 to 26.9
   * - replica line
     - 6
     - 21.4
   * - ph
     - none
     - 35.6
   * - pre_n
     - none
     - 36.7
   * - a row's wl_n
     - none
     - 4.3

Read wordline delay
-------------------

The row read_wordline_delay holds the delay from the read phase to the selected read
wordline at 0.8 ns. The extracted figures come from the same ``signoff run`` in the CI
run of commit 49c8d38. The schematic figures come from ``signoff sim`` of a copy of
``decoder_block`` with stage measures added, on the first schematic decoder of commit
9bf786a, before the drawn sizes.

.. list-table::
   :header-rows: 1

   * - corner
     - schematic (ns)
     - extracted (ns)
   * - tt
     - 0.405
     - 0.494
   * - slow
     - 0.581
     - 0.714
   * - fast
     - 0.319
     - 0.392
