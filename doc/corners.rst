Crossings of the specified ranges
=================================

The register file is specified from 1.62 to 1.98 V and from -20 to 85 C, with the always-on
rail at the supply. CI runs the specification's rows at tt, slow, fast, sf and fs, where the
slow and fast corners pair their process with the matching end of both ranges and of the
parasitics. The crossings below pair an extreme process with the other end of one range, or
with the opposite parasitics. We run each block's shortest bench once at each of them, outside
CI, with ``make crossings``.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Res and cap
   * - ``ss_high_supply_cold``
     - ss
     - 1.98
     - -20
     - typ
   * - ``ss_low_supply_hot``
     - ss
     - 1.62
     - 85
     - typ
   * - ``ff_low_supply_hot``
     - ff
     - 1.62
     - 85
     - typ
   * - ``ff_high_supply_cold``
     - ff
     - 1.98
     - -20
     - typ
   * - ``slow_low_parasitics``
     - ss
     - 1.62
     - -20
     - low
   * - ``fast_high_parasitics``
     - ff
     - 1.98
     - 85
     - high

The first four keep typical res and cap, as sf and fs do. The res and cap corners move only the
kit's resistor and capacitor models. The netlists hold neither, and their wire loads, estimated
or extracted from the drawn read decoder, are plain capacitors, so the last two crossings give
the figures of the slow and fast corners.

Runs
----

``corners/crossings.toml`` includes ``signoff/abalone_file.toml`` and adds the crossings as corners, so the
cells, benches and rows are the ones that CI runs. It stays outside ``signoff/`` because CI runs
every configuration there whole. ``scripts/crossings.py`` runs ``signoff sim`` once for each bench
and crossing, each in its own folder under ``build/crossings`` with one ngspice thread. Where a
row fixes its own conditions, as hold_margin holds 1.62 V, the script gives the crossing's values
again with ``--at``, so that the run stays on the crossing. The mismatch benches, cell_margin and
decoder_mismatch, run the samples that their command gives, and every other bench runs once.
The Netlist column repeats what signoff names as schematic. Every bench that holds the read
decoder simulates its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 12 48 14 18 8

   * - Bench
     - Command
     - Commit
     - Netlist
     - Longest run (s)
   * - read_access
     - ``signoff sim corners/crossings.toml read_access --corner CROSSING -j 1 --out build/crossings/read_access/CROSSING --samples 0``
     - 49c8d38
     - schematic of aon_buffer, header, phase_gen, qualify_gate, input_flop and 17 more
     - 188
   * - smoke
     - ``signoff sim corners/crossings.toml smoke --corner CROSSING -j 1 --out build/crossings/smoke/CROSSING --samples 0``
     - 49c8d38
     - schematic of aon_buffer, header, phase_gen, qualify_gate, input_flop and 17 more
     - 142
   * - decoder_mismatch
     - ``signoff sim corners/crossings.toml decoder_mismatch --corner CROSSING -j 1 --out build/crossings/decoder_mismatch/CROSSING --samples 5``
     - 49c8d38
     - configured netlists
     - 63
   * - cell_margin
     - ``signoff sim corners/crossings.toml cell_margin --corner CROSSING -j 1 --out build/crossings/cell_margin/CROSSING --at vdd=VDD --at vddao=VDDAO --samples 5``
     - 49c8d38
     - schematic of bitcell
     - 4
   * - decoder_block
     - ``signoff sim corners/crossings.toml decoder_block --corner CROSSING -j 1 --out build/crossings/decoder_block/CROSSING --samples 0``
     - 49c8d38
     - configured netlists
     - 69
   * - sequencer_block
     - ``signoff sim corners/crossings.toml sequencer_block --corner CROSSING -j 1 --out build/crossings/sequencer_block/CROSSING --samples 0``
     - 49c8d38
     - schematic of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__dfrtn_1 and 3 more
     - 41
   * - cell_leakage
     - ``signoff sim corners/crossings.toml cell_leakage --corner CROSSING -j 1 --out build/crossings/cell_leakage/CROSSING --samples 0``
     - 49c8d38
     - schematic of bitcell
     - 1

Figures
-------

Every figure comes from the netlists named under Runs, in the runs listed above, as the bench printed
it. A range gives the least and the greatest of the mismatch samples. A run that failed, or
printed no figure, reads failed, and a run not made reads not run.

read_access
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_high_supply_cold``
     - ``ss_low_supply_hot``
     - ``ff_low_supply_hot``
     - ``ff_high_supply_cold``
     - ``slow_low_parasitics``
     - ``fast_high_parasitics``
   * - cell_failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - access_ns
     - 1.396
     - 2.132
     - 1.464
     - 1.036
     - 2.153
     - 1.105

smoke
~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_high_supply_cold``
     - ``ss_low_supply_hot``
     - ``ff_low_supply_hot``
     - ``ff_high_supply_cold``
     - ``slow_low_parasitics``
     - ``fast_high_parasitics``
   * - cell_failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

decoder_mismatch
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_high_supply_cold``
     - ``ss_low_supply_hot``
     - ``ff_low_supply_hot``
     - ``ff_high_supply_cold``
     - ``slow_low_parasitics``
     - ``fast_high_parasitics``
   * - margin_ps
     - 178.7 to 184.9
     - 264.2 to 275.1
     - 195.6 to 202.8
     - 138.8 to 143
     - 269.7 to 281.1
     - 147.7 to 152
   * - unselected_wl_mv
     - 1.884 to 1.968
     - 1.641 to 1.69
     - 1.95 to 2.031
     - 2.028 to 2.12
     - 1.484 to 1.526
     - 2.67 to 2.957
   * - measure_failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

cell_margin
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_high_supply_cold``
     - ``ss_low_supply_hot``
     - ``ff_low_supply_hot``
     - ``ff_high_supply_cold``
     - ``slow_low_parasitics``
     - ``fast_high_parasitics``
   * - start0
     - 1.803 to 1.849
     - 1.459 to 1.515
     - 1.422 to 1.482
     - 1.772 to 1.819
     - 1.482 to 1.531
     - 1.738 to 1.794
   * - start1
     - -1.845 to -1.801
     - -1.51 to -1.457
     - -1.476 to -1.42
     - -1.815 to -1.77
     - -1.526 to -1.48
     - -1.789 to -1.736
   * - write0_v
     - 0.6552 to 0.8459
     - 0.4361 to 0.6281
     - 0.5692 to 0.7631
     - 0.8005 to 0.9901
     - 0.4421 to 0.625
     - 0.7873 to 0.9842
   * - write1_v
     - 0.5966 to 0.8534
     - 0.3821 to 0.6356
     - 0.5181 to 0.7691
     - 0.7442 to 0.9987
     - 0.3886 to 0.632
     - 0.7298 to 0.9926
   * - write0_mv
     - 655.2 to 845.9
     - 436.1 to 628.1
     - 569.2 to 763.1
     - 800.5 to 990.1
     - 442.1 to 625
     - 787.3 to 984.2
   * - write1_mv
     - 596.6 to 853.4
     - 382.1 to 635.6
     - 518.1 to 769.1
     - 744.2 to 998.7
     - 388.6 to 632
     - 729.8 to 992.6
   * - hold1_mv
     - 741.3 to 778
     - 630.8 to 665.4
     - 598.7 to 634.3
     - 691.6 to 731.6
     - 629.5 to 659.9
     - 670.1 to 709.8
   * - hold0_mv
     - 745.8 to 782
     - 635.9 to 671.5
     - 603.4 to 637.7
     - 696 to 731.3
     - 635.3 to 674.2
     - 674.1 to 708
   * - write_mv
     - 596.6 to 845.9
     - 382.1 to 628.1
     - 518.1 to 763.1
     - 744.2 to 990.1
     - 388.6 to 625
     - 729.8 to 984.2
   * - hold_mv
     - 741.3 to 775
     - 630.8 to 662.1
     - 598.7 to 629.1
     - 691.6 to 725.5
     - 629.5 to 659.8
     - 670.1 to 701.4

decoder_block
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_high_supply_cold``
     - ``ss_low_supply_hot``
     - ``ff_low_supply_hot``
     - ``ff_high_supply_cold``
     - ``slow_low_parasitics``
     - ``fast_high_parasitics``
   * - idle_wlen
     - 0.02341
     - 0.02331
     - 0.02377
     - 0.02401
     - 0.01554
     - 0.02962
   * - decode_ns
     - 0.6314
     - 0.9423
     - 0.699
     - 0.4908
     - 0.9389
     - 0.5291
   * - wlen_ns
     - 0.4941
     - 0.7325
     - 0.5459
     - 0.3847
     - 0.7307
     - 0.4148
   * - ph_to_wl_ns
     - 0.4714
     - 0.7177
     - 0.5254
     - 0.3631
     - 0.7143
     - 0.3915
   * - predecode_ns
     - 0.1454
     - 0.2252
     - 0.1649
     - 0.1113
     - 0.2188
     - 0.122
   * - replica_ns
     - 0.1912
     - 0.2839
     - 0.2097
     - 0.148
     - 0.2898
     - 0.1577
   * - row_ns
     - 0.1373
     - 0.2098
     - 0.1531
     - 0.1061
     - 0.2081
     - 0.1143
   * - wlen_margin_ns
     - 0.1846
     - 0.2745
     - 0.2024
     - 0.1426
     - 0.2811
     - 0.1517
   * - glitch_v
     - 0.001842
     - 0.001628
     - 0.001915
     - 0.002002
     - 0.001454
     - 0.002712
   * - glitch_fraction
     - 0.0009052
     - 0.0009751
     - 0.00115
     - 0.0009867
     - 0.0008692
     - 0.001338
   * - idle_wlen_v
     - 0.02341
     - 0.02331
     - 0.02377
     - 0.02401
     - 0.01554
     - 0.02962
   * - measure_failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

sequencer_block
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_high_supply_cold``
     - ``ss_low_supply_hot``
     - ``ff_low_supply_hot``
     - ``ff_high_supply_cold``
     - ``slow_low_parasitics``
     - ``fast_high_parasitics``
   * - failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sleep_current_na
     - 0.8663
     - 1.602
     - 3.065
     - 1.045
     - 0.7206
     - 3.957

cell_leakage
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_high_supply_cold``
     - ``ss_low_supply_hot``
     - ``ff_low_supply_hot``
     - ``ff_high_supply_cold``
     - ``slow_low_parasitics``
     - ``fast_high_parasitics``
   * - state1
     - 1.98
     - 1.62
     - 1.62
     - 1.98
     - 1.62
     - 1.98
   * - state0
     - -1.626e-06
     - -1.113e-06
     - -1.707e-06
     - -2.15e-06
     - -1.241e-06
     - -2.216e-06
   * - leak1
     - -1.808e-11
     - -1.25e-11
     - -7.779e-11
     - -1.476e-11
     - -7.318e-12
     - -1.037e-10
   * - leak0
     - -1.797e-11
     - -1.236e-11
     - -7.767e-11
     - -1.433e-11
     - -7.132e-12
     - -1.033e-10
   * - leak1_na
     - 0.01808
     - 0.0125
     - 0.07779
     - 0.01476
     - 0.007318
     - 0.1037
   * - leak0_na
     - 0.01797
     - 0.01236
     - 0.07767
     - 0.01433
     - 0.007132
     - 0.1033
   * - leak_na
     - 0.01808
     - 0.0125
     - 0.07779
     - 0.01476
     - 0.007318
     - 0.1037

Specification rows
------------------

Each row that a bench above holds, with its worst value at each crossing against the
limit that CI applies at its own corners. A stretch row gates nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ``ss_high_supply_cold``
     - ``ss_low_supply_hot``
     - ``ff_low_supply_hot``
     - ``ff_high_supply_cold``
     - ``slow_low_parasitics``
     - ``fast_high_parasitics``
   * - read_access
     - at most 4 ns
     - 1.396 met
     - 2.132 met
     - 1.464 met
     - 1.036 met
     - 2.153 met
     - 1.105 met
   * - read_access_stretch
     - at most 2.5 ns (stretch)
     - 1.396 met
     - 2.132 met
     - 1.464 met
     - 1.036 met
     - 2.153 met
     - 1.105 met
   * - function_typical
     - at most 0 bits
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - replica_margin
     - at least 10 ps
     - 178.7 met
     - 264.2 met
     - 195.6 met
     - 138.8 met
     - 269.7 met
     - 147.7 met
   * - unselected_read_wordline
     - at most 200 mV
     - 1.968 met
     - 1.69 met
     - 2.031 met
     - 2.12 met
     - 1.526 met
     - 2.957 met
   * - write_margin
     - at least 150 mV
     - 596.6 met
     - 382.1 met
     - 518.1 met
     - 744.2 met
     - 388.6 met
     - 729.8 met
   * - hold_margin
     - at least 350 mV
     - 741.3 met
     - 630.8 met
     - 598.7 met
     - 691.6 met
     - 629.5 met
     - 670.1 met
   * - sequencer_sequence
     - at most 0 levels
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - cell_leakage
     - at most 3.1 nA
     - 0.01808 met
     - 0.0125 met
     - 0.07779 met
     - 0.01476 met
     - 0.007318 met
     - 0.1037 met

Benches that could not run
--------------------------

Every bench ran and printed its figures at every crossing.
