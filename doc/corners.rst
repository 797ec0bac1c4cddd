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
     - 37668f6
     - schematic of aon_buffer, header, phase_gen, qualify_gate, input_flop and 16 more
     - 203
   * - smoke
     - ``signoff sim corners/crossings.toml smoke --corner CROSSING -j 1 --out build/crossings/smoke/CROSSING --samples 0``
     - 37668f6
     - schematic of aon_buffer, header, phase_gen, qualify_gate, input_flop and 16 more
     - 176
   * - decoder_mismatch
     - ``signoff sim corners/crossings.toml decoder_mismatch --corner CROSSING -j 1 --out build/crossings/decoder_mismatch/CROSSING --samples 5``
     - 37668f6
     - configured netlists
     - 96
   * - cell_margin
     - ``signoff sim corners/crossings.toml cell_margin --corner CROSSING -j 1 --out build/crossings/cell_margin/CROSSING --at vdd=VDD --at vddao=VDDAO --samples 5``
     - 37668f6
     - schematic of bitcell
     - 6
   * - decoder_block
     - ``signoff sim corners/crossings.toml decoder_block --corner CROSSING -j 1 --out build/crossings/decoder_block/CROSSING --samples 0``
     - 37668f6
     - configured netlists
     - 88
   * - sequencer_block
     - ``signoff sim corners/crossings.toml sequencer_block --corner CROSSING -j 1 --out build/crossings/sequencer_block/CROSSING --samples 0``
     - 37668f6
     - schematic of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__dfrtn_1 and 3 more
     - 47
   * - cell_leakage
     - ``signoff sim corners/crossings.toml cell_leakage --corner CROSSING -j 1 --out build/crossings/cell_leakage/CROSSING --samples 0``
     - 37668f6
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
     - 1.418
     - 2.161
     - 1.506
     - 1.047
     - 2.191
     - 1.107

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
     - 183.1 to 185.5
     - 270.9 to 274.4
     - 199.8 to 202.9
     - 141.8 to 143.8
     - 277.2 to 280.1
     - 150.4 to 152.9
   * - unselected_wl_mv
     - 2.328 to 2.385
     - 1.986 to 2.039
     - 2.377 to 2.417
     - 2.561 to 2.638
     - 1.823 to 1.905
     - 3.003 to 3.061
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
     - 0.03767
     - 0.03769
     - 0.03761
     - 0.03744
     - 0.02674
     - 0.04514
   * - decode_ns
     - 0.653
     - 0.9749
     - 0.7238
     - 0.5081
     - 0.9705
     - 0.5483
   * - wlen_ns
     - 0.5159
     - 0.7649
     - 0.5707
     - 0.4022
     - 0.7623
     - 0.4342
   * - ph_to_wl_ns
     - 0.493
     - 0.7502
     - 0.5501
     - 0.3803
     - 0.7459
     - 0.4107
   * - predecode_ns
     - 0.1643
     - 0.2533
     - 0.1868
     - 0.1267
     - 0.2459
     - 0.1394
   * - replica_ns
     - 0.1943
     - 0.2884
     - 0.2128
     - 0.1503
     - 0.2945
     - 0.1599
   * - row_ns
     - 0.1372
     - 0.21
     - 0.1531
     - 0.1059
     - 0.2082
     - 0.1141
   * - wlen_margin_ns
     - 0.1873
     - 0.2784
     - 0.2051
     - 0.1445
     - 0.2852
     - 0.1535
   * - glitch_v
     - 0.002298
     - 0.001994
     - 0.002351
     - 0.002481
     - 0.001838
     - 0.003003
   * - glitch_fraction
     - 0.001129
     - 0.001194
     - 0.001412
     - 0.001223
     - 0.001099
     - 0.001482
   * - idle_wlen_v
     - 0.03767
     - 0.03769
     - 0.03761
     - 0.03744
     - 0.02674
     - 0.04514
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
     - 1.418 met
     - 2.161 met
     - 1.506 met
     - 1.047 met
     - 2.191 met
     - 1.107 met
   * - read_access_stretch
     - at most 2.5 ns (stretch)
     - 1.418 met
     - 2.161 met
     - 1.506 met
     - 1.047 met
     - 2.191 met
     - 1.107 met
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
     - 183.1 met
     - 270.9 met
     - 199.8 met
     - 141.8 met
     - 277.2 met
     - 150.4 met
   * - unselected_read_wordline
     - at most 200 mV
     - 2.385 met
     - 2.039 met
     - 2.417 met
     - 2.638 met
     - 1.905 met
     - 3.061 met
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
