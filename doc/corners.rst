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
     - d226322
     - schematic of aon_buffer, header, phase_gen, qualify_gate, input_flop and 16 more
     - 947
   * - read_access
     - ``signoff sim corners/crossings.toml read_access --corner CROSSING -j 1 --out build/crossings/read_access/CROSSING --samples 0``
     - d226322
     - schematic of aon_buffer, header, phase_gen, qualify_gate, input_flop and 16 more
     - 188
   * - smoke
     - ``signoff sim corners/crossings.toml smoke --corner CROSSING -j 1 --out build/crossings/smoke/CROSSING --samples 0``
     - d226322
     - schematic of aon_buffer, header, phase_gen, qualify_gate, input_flop and 16 more
     - 177
   * - decoder_mismatch
     - ``signoff sim corners/crossings.toml decoder_mismatch --corner CROSSING -j 1 --out build/crossings/decoder_mismatch/CROSSING --samples 5``
     - d226322
     - configured netlists
     - 79
   * - cell_margin
     - ``signoff sim corners/crossings.toml cell_margin --corner CROSSING -j 1 --out build/crossings/cell_margin/CROSSING --at vdd=VDD --at vddao=VDDAO --samples 5``
     - d226322, 04168c0
     - schematic of bitcell
     - 6
   * - decoder_block
     - ``signoff sim corners/crossings.toml decoder_block --corner CROSSING -j 1 --out build/crossings/decoder_block/CROSSING --samples 0``
     - d226322
     - configured netlists
     - 100
   * - sequencer_block
     - ``signoff sim corners/crossings.toml sequencer_block --corner CROSSING -j 1 --out build/crossings/sequencer_block/CROSSING --samples 0``
     - d226322
     - schematic of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__dfrtn_1 and 3 more
     - 46
   * - cell_leakage
     - ``signoff sim corners/crossings.toml cell_leakage --corner CROSSING -j 1 --out build/crossings/cell_leakage/CROSSING --samples 0``
     - d226322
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
     - 1.511
     - 2.3
     - 1.602
     - 1.103
     - 2.324
     - 1.175
     - 2.281
     - 1.577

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
     - 175.8 to 182.8
     - 260.7 to 272.6
     - 192.9 to 200.9
     - 136.4 to 141.2
     - 265.3 to 279.4
     - 145.5 to 150.2
     - 265.3 to 279.4
     - 175.8 to 182.8
   * - unselected_wl_mv
     - 1.836 to 1.864
     - 1.573 to 1.601
     - 1.867 to 1.93
     - 2.002 to 2.089
     - 1.431 to 1.455
     - 2.482 to 2.51
     - 1.431 to 1.455
     - 1.836 to 1.864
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
     - 0.02345
     - 0.02337
     - 0.02377
     - 0.02391
     - 0.0156
     - 0.02975
     - 0.0156
     - 0.02345
   * - charge
     - -4.419e-12
     - -3.67e-12
     - -3.723e-12
     - -4.38e-12
     - -3.542e-12
     - -4.773e-12
     - -3.542e-12
     - -4.419e-12
   * - decode_ns
     - 0.6469
     - 0.9704
     - 0.7159
     - 0.5008
     - 0.9646
     - 0.5406
     - 0.9646
     - 0.6469
   * - wlen_ns
     - 0.489
     - 0.7252
     - 0.5403
     - 0.3805
     - 0.7236
     - 0.4103
     - 0.7236
     - 0.489
   * - ph_to_wl_ns
     - 0.487
     - 0.7458
     - 0.5423
     - 0.373
     - 0.74
     - 0.403
     - 0.74
     - 0.487
   * - predecode_ns
     - 0.1437
     - 0.2229
     - 0.163
     - 0.1099
     - 0.2167
     - 0.1204
     - 0.2167
     - 0.1437
   * - replica_ns
     - 0.1878
     - 0.279
     - 0.206
     - 0.1453
     - 0.2847
     - 0.1549
     - 0.2847
     - 0.1878
   * - row_ns
     - 0.158
     - 0.2452
     - 0.1757
     - 0.1202
     - 0.241
     - 0.1303
     - 0.241
     - 0.158
   * - wlen_margin_ns
     - 0.1812
     - 0.2696
     - 0.1987
     - 0.1399
     - 0.276
     - 0.1489
     - 0.276
     - 0.1812
   * - glitch_v
     - 0.001793
     - 0.00157
     - 0.001863
     - 0.001956
     - 0.001413
     - 0.002416
     - 0.001413
     - 0.001793
   * - glitch_fraction
     - 0.0008808
     - 0.0009402
     - 0.001119
     - 0.000964
     - 0.0008448
     - 0.001193
     - 0.0008448
     - 0.0008808
   * - idle_wlen_v
     - 0.02345
     - 0.02337
     - 0.02377
     - 0.02391
     - 0.0156
     - 0.02975
     - 0.0156
     - 0.02345
   * - read_energy_pj
     - 2.916
     - 1.982
     - 2.011
     - 2.891
     - 1.913
     - 3.15
     - 1.913
     - 2.916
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
     - 1.511 met
     - 2.3 met
     - 1.602 met
     - 1.103 met
     - 2.324 met
     - 1.175 met
     - 2.281 met
     - 1.577 met
   * - read_access_stretch
     - at most 2.5 ns (stretch)
     - 1.511 met
     - 2.3 met
     - 1.602 met
     - 1.103 met
     - 2.324 met
     - 1.175 met
     - 2.281 met
     - 1.577 met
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
     - 175.8 met
     - 260.7 met
     - 192.9 met
     - 136.4 met
     - 265.3 met
     - 145.5 met
     - 265.3 met
     - 175.8 met
   * - unselected_read_wordline
     - at most 200 mV
     - 1.864 met
     - 1.601 met
     - 1.93 met
     - 2.089 met
     - 1.455 met
     - 2.51 met
     - 1.455 met
     - 1.864 met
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
