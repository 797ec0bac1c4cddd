Crossings of the specified ranges
=================================

The register file is specified from 1.62 to 1.98 V and from -20 to 85 C on each of its two
supplies, which may come from separate regulators. CI runs the specification's rows at tt, slow,
fast, sf and fs, with the always-on rail at the supply, where the slow and fast corners pair
their process with the matching end of both ranges and of the parasitics. The crossings below
pair an extreme process with the other end of one range, with the opposite parasitics, or with
the two supplies at opposite ends. We run each block's shortest bench once at each of them,
outside CI, with ``make crossings``, and the march too where the supplies part.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Always-on rail (V)
     - Temperature (C)
     - Res and cap
   * - ``ss_high_supply_cold``
     - ss
     - 1.98
     - 1.98
     - -20
     - typ
   * - ``ss_low_supply_hot``
     - ss
     - 1.62
     - 1.62
     - 85
     - typ
   * - ``ff_low_supply_hot``
     - ff
     - 1.62
     - 1.62
     - 85
     - typ
   * - ``ff_high_supply_cold``
     - ff
     - 1.98
     - 1.98
     - -20
     - typ
   * - ``slow_low_parasitics``
     - ss
     - 1.62
     - 1.62
     - -20
     - low
   * - ``fast_high_parasitics``
     - ff
     - 1.98
     - 1.98
     - 85
     - high
   * - ``ss_supply_low_always_on_high``
     - ss
     - 1.62
     - 1.98
     - -20
     - typ
   * - ``ss_supply_high_always_on_low``
     - ss
     - 1.98
     - 1.62
     - -20
     - typ

All but the two parasitic crossings keep typical res and cap, as sf and fs do. The res and cap
corners move only the kit's resistor and capacitor models. The netlists hold neither, and their
wire loads, estimated or extracted from the drawn array and read decoder, are plain capacitors,
so the two parasitic crossings give the figures of the slow and fast corners.

Runs
----

``corners/crossings.toml`` includes ``signoff/abalone_file.toml`` and adds the crossings as corners, so the
cells, benches and rows are the ones that CI runs. It stays outside ``signoff/`` because CI runs
every configuration there whole. ``scripts/crossings.py`` runs ``signoff sim`` once for each bench
and crossing, each in its own folder under ``build/crossings`` with one ngspice thread. Where a
row fixes its own conditions, as hold_margin holds 1.62 V, the script gives the crossing's values
again with ``--at``, so that the run stays on the crossing. The mismatch benches, cell_margin and
decoder_mismatch, run the samples that their command gives, and every other bench runs once.
The Netlist column repeats what signoff names as schematic. Every bench that holds the array or
the read decoder simulates its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 12 48 14 18 8

   * - Bench
     - Command
     - Commit
     - Netlist
     - Longest run (s)
   * - march
     - ``signoff sim corners/crossings.toml march --corner CROSSING -j 1 --out build/crossings/march/CROSSING --samples 0``
     - bb9a8e2
     - schematic of clamp_buffer, aon_buffer, header, phase_gen, qualify_gate and 17 more
     - 714
   * - read_access
     - ``signoff sim corners/crossings.toml read_access --corner CROSSING -j 1 --out build/crossings/read_access/CROSSING --samples 0``
     - bb9a8e2
     - schematic of clamp_buffer, aon_buffer, header, phase_gen, qualify_gate and 17 more
     - 163
   * - smoke
     - ``signoff sim corners/crossings.toml smoke --corner CROSSING -j 1 --out build/crossings/smoke/CROSSING --samples 0``
     - bb9a8e2
     - schematic of clamp_buffer, aon_buffer, header, phase_gen, qualify_gate and 17 more
     - 122
   * - decoder_mismatch
     - ``signoff sim corners/crossings.toml decoder_mismatch --corner CROSSING -j 1 --out build/crossings/decoder_mismatch/CROSSING --samples 5``
     - bb9a8e2
     - configured netlists
     - 82
   * - cell_margin
     - ``signoff sim corners/crossings.toml cell_margin --corner CROSSING -j 1 --out build/crossings/cell_margin/CROSSING --at vdd=VDD --at vddao=VDDAO --samples 5``
     - bb9a8e2
     - schematic of bitcell
     - 5
   * - decoder_block
     - ``signoff sim corners/crossings.toml decoder_block --corner CROSSING -j 1 --out build/crossings/decoder_block/CROSSING --samples 0``
     - bb9a8e2
     - configured netlists
     - 86
   * - sequencer_block
     - ``signoff sim corners/crossings.toml sequencer_block --corner CROSSING -j 1 --out build/crossings/sequencer_block/CROSSING --samples 0``
     - bb9a8e2
     - schematic of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__dfrtn_1 and 3 more
     - 42
   * - cell_leakage
     - ``signoff sim corners/crossings.toml cell_leakage --corner CROSSING -j 1 --out build/crossings/cell_leakage/CROSSING --samples 0``
     - bb9a8e2
     - schematic of bitcell
     - 1

Figures
-------

Every figure comes from the netlists named under Runs, in the runs listed above, as the bench printed
it. A range gives the least and the greatest of the mismatch samples. A run that failed, or
printed no figure, reads failed, and a run not made reads not run.

march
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
     - ``ss_supply_low_always_on_high``
     - ``ss_supply_high_always_on_low``
   * - cell_failures
     - not planned
     - not planned
     - not planned
     - not planned
     - not planned
     - not planned
     - 0
     - 0
   * - failures
     - not planned
     - not planned
     - not planned
     - not planned
     - not planned
     - not planned
     - 0
     - 0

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
     - ``ss_supply_low_always_on_high``
     - ``ss_supply_high_always_on_low``
   * - cell_failures
     - 0
     - 0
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
     - 0
     - 0
   * - access_ns
     - 1.544
     - 2.34
     - 1.581
     - 1.112
     - 2.366
     - 1.176
     - 2.302
     - 1.603
   * - droop_pct
     - 3.505
     - 3.335
     - 4.2
     - 4.371
     - 3.364
     - 4.517
     - 3.39
     - 3.59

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
     - ``ss_supply_low_always_on_high``
     - ``ss_supply_high_always_on_low``
   * - cell_failures
     - 0
     - 0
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
     - ``ss_supply_low_always_on_high``
     - ``ss_supply_high_always_on_low``
   * - margin_ps
     - 186.2 to 191.2
     - 276.7 to 286.2
     - 202.7 to 209.9
     - 143.7 to 147.7
     - 280.6 to 289.6
     - 153.1 to 157.4
     - 280.6 to 289.6
     - 186.2 to 191.2
   * - unselected_wl_mv
     - 1.659 to 1.703
     - 1.413 to 1.457
     - 1.686 to 1.743
     - 1.792 to 1.858
     - 1.312 to 1.364
     - 2.197 to 2.228
     - 1.312 to 1.364
     - 1.659 to 1.703
   * - measure_failures
     - 0
     - 0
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
     - ``ss_supply_low_always_on_high``
     - ``ss_supply_high_always_on_low``
   * - start0
     - 1.803 to 1.849
     - 1.459 to 1.515
     - 1.422 to 1.482
     - 1.772 to 1.819
     - 1.482 to 1.531
     - 1.738 to 1.794
     - 1.868 to 1.907
     - 1.393 to 1.456
   * - start1
     - -1.845 to -1.801
     - -1.51 to -1.457
     - -1.476 to -1.42
     - -1.815 to -1.77
     - -1.526 to -1.48
     - -1.789 to -1.736
     - -1.903 to -1.867
     - -1.452 to -1.39
   * - write0_v
     - 0.6552 to 0.8459
     - 0.4361 to 0.6281
     - 0.5692 to 0.7631
     - 0.8005 to 0.9901
     - 0.4421 to 0.625
     - 0.7873 to 0.9842
     - 0.3181 to 0.5001
     - 0.7872 to 0.9775
   * - write1_v
     - 0.5966 to 0.8534
     - 0.3821 to 0.6356
     - 0.5181 to 0.7691
     - 0.7442 to 0.9987
     - 0.3886 to 0.632
     - 0.7298 to 0.9926
     - 0.2591 to 0.5101
     - 0.7328 to 0.9859
   * - write0_mv
     - 655.2 to 845.9
     - 436.1 to 628.1
     - 569.2 to 763.1
     - 800.5 to 990.1
     - 442.1 to 625
     - 787.3 to 984.2
     - 318.1 to 500.1
     - 787.2 to 977.5
   * - write1_mv
     - 596.6 to 853.4
     - 382.1 to 635.6
     - 518.1 to 769.1
     - 744.2 to 998.7
     - 388.6 to 632
     - 729.8 to 992.6
     - 259.1 to 510.1
     - 732.8 to 985.9
   * - hold1_mv
     - 741.3 to 778
     - 630.8 to 665.4
     - 598.7 to 634.3
     - 691.6 to 731.6
     - 629.5 to 659.9
     - 670.1 to 709.8
     - 741.3 to 778
     - 629.5 to 659.9
   * - hold0_mv
     - 745.8 to 782
     - 635.9 to 671.5
     - 603.4 to 637.7
     - 696 to 731.3
     - 635.3 to 674.2
     - 674.1 to 708
     - 745.8 to 782
     - 635.3 to 674.2
   * - write_mv
     - 596.6 to 845.9
     - 382.1 to 628.1
     - 518.1 to 763.1
     - 744.2 to 990.1
     - 388.6 to 625
     - 729.8 to 984.2
     - 259.1 to 500.1
     - 732.8 to 977.5
   * - hold_mv
     - 741.3 to 775
     - 630.8 to 662.1
     - 598.7 to 629.1
     - 691.6 to 725.5
     - 629.5 to 659.8
     - 670.1 to 701.4
     - 741.3 to 775
     - 629.5 to 659.8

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
     - ``ss_supply_low_always_on_high``
     - ``ss_supply_high_always_on_low``
   * - idle_wlen
     - 0.01328
     - 0.01385
     - 0.01485
     - 0.01372
     - 0.008908
     - 0.01877
     - 0.008908
     - 0.01328
   * - charge
     - -3.633e-12
     - -3.008e-12
     - -3.07e-12
     - -3.616e-12
     - -2.909e-12
     - -3.932e-12
     - -2.909e-12
     - -3.633e-12
   * - decode_ns
     - 0.6578
     - 0.9923
     - 0.7228
     - 0.5051
     - 0.9787
     - 0.5455
     - 0.9787
     - 0.6578
   * - wlen_ns
     - 0.4973
     - 0.744
     - 0.5447
     - 0.3829
     - 0.7338
     - 0.4134
     - 0.7338
     - 0.4973
   * - ph_to_wl_ns
     - 0.5105
     - 0.7833
     - 0.5622
     - 0.388
     - 0.7721
     - 0.4188
     - 0.7721
     - 0.5105
   * - predecode_ns
     - 0.1573
     - 0.2459
     - 0.1737
     - 0.1179
     - 0.2339
     - 0.1294
     - 0.2339
     - 0.1573
   * - replica_ns
     - 0.1939
     - 0.2892
     - 0.2112
     - 0.1491
     - 0.2942
     - 0.1585
     - 0.2942
     - 0.1939
   * - row_ns
     - 0.1607
     - 0.2486
     - 0.1784
     - 0.1224
     - 0.2452
     - 0.1323
     - 0.2452
     - 0.1607
   * - wlen_margin_ns
     - 0.1907
     - 0.2846
     - 0.2077
     - 0.1465
     - 0.29
     - 0.1556
     - 0.29
     - 0.1907
   * - glitch_v
     - 0.001649
     - 0.001439
     - 0.00169
     - 0.00176
     - 0.001323
     - 0.002156
     - 0.001323
     - 0.001649
   * - glitch_fraction
     - 0.0008034
     - 0.0008531
     - 0.001007
     - 0.0008608
     - 0.0007817
     - 0.001057
     - 0.0007817
     - 0.0008034
   * - idle_wlen_v
     - 0.01328
     - 0.01385
     - 0.01485
     - 0.01372
     - 0.008908
     - 0.01877
     - 0.008908
     - 0.01328
   * - read_energy_pj
     - 2.397
     - 1.624
     - 1.658
     - 2.386
     - 1.571
     - 2.595
     - 1.571
     - 2.397
   * - measure_failures
     - 0
     - 0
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
     - ``ss_supply_low_always_on_high``
     - ``ss_supply_high_always_on_low``
   * - failures
     - 0
     - 0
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
     - 0.8663
     - 0.7206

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
     - ``ss_supply_low_always_on_high``
     - ``ss_supply_high_always_on_low``
   * - state1
     - 1.98
     - 1.62
     - 1.62
     - 1.98
     - 1.62
     - 1.98
     - 1.98
     - 1.62
   * - state0
     - -1.626e-06
     - -1.113e-06
     - -1.707e-06
     - -2.15e-06
     - -1.241e-06
     - -2.216e-06
     - -1.331e-06
     - -1.492e-06
   * - leak1
     - -1.808e-11
     - -1.25e-11
     - -7.779e-11
     - -1.476e-11
     - -7.318e-12
     - -1.037e-10
     - -1.805e-11
     - -7.495e-12
   * - leak0
     - -1.797e-11
     - -1.236e-11
     - -7.767e-11
     - -1.433e-11
     - -7.132e-12
     - -1.033e-10
     - -1.792e-11
     - -7.266e-12
   * - leak1_na
     - 0.01808
     - 0.0125
     - 0.07779
     - 0.01476
     - 0.007318
     - 0.1037
     - 0.01805
     - 0.007495
   * - leak0_na
     - 0.01797
     - 0.01236
     - 0.07767
     - 0.01433
     - 0.007132
     - 0.1033
     - 0.01792
     - 0.007266
   * - leak_na
     - 0.01808
     - 0.0125
     - 0.07779
     - 0.01476
     - 0.007318
     - 0.1037
     - 0.01805
     - 0.007495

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
     - ``ss_supply_low_always_on_high``
     - ``ss_supply_high_always_on_low``
   * - march
     - at most 0 bits
     - not planned
     - not planned
     - not planned
     - not planned
     - not planned
     - not planned
     - 0 met
     - 0 met
   * - read_access
     - at most 4 ns
     - 1.544 met
     - 2.34 met
     - 1.581 met
     - 1.112 met
     - 2.366 met
     - 1.176 met
     - 2.302 met
     - 1.603 met
   * - read_access_stretch
     - at most 2.5 ns (stretch)
     - 1.544 met
     - 2.34 met
     - 1.581 met
     - 1.112 met
     - 2.366 met
     - 1.176 met
     - 2.302 met
     - 1.603 met
   * - header_droop
     - at most 5 %
     - 3.505 met
     - 3.335 met
     - 4.2 met
     - 4.371 met
     - 3.364 met
     - 4.517 met
     - 3.39 met
     - 3.59 met
   * - function_typical
     - at most 0 bits
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - replica_margin
     - at least 10 ps
     - 186.2 met
     - 276.7 met
     - 202.7 met
     - 143.7 met
     - 280.6 met
     - 153.1 met
     - 280.6 met
     - 186.2 met
   * - unselected_read_wordline
     - at most 200 mV
     - 1.703 met
     - 1.457 met
     - 1.743 met
     - 1.858 met
     - 1.364 met
     - 2.228 met
     - 1.364 met
     - 1.703 met
   * - write_margin
     - at least 150 mV
     - 596.6 met
     - 382.1 met
     - 518.1 met
     - 744.2 met
     - 388.6 met
     - 729.8 met
     - 259.1 met
     - 732.8 met
   * - hold_margin
     - at least 350 mV
     - 741.3 met
     - 630.8 met
     - 598.7 met
     - 691.6 met
     - 629.5 met
     - 670.1 met
     - 741.3 met
     - 629.5 met
   * - sequencer_sequence
     - at most 0 levels
     - 0 met
     - 0 met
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
     - 0.01805 met
     - 0.007495 met

Benches that could not run
--------------------------

Every bench ran and printed its figures at every crossing.
