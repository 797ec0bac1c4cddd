abalone-file datasheet
======================

abalone-file is a 16-word by 16-bit register file hard macro in SKY130 with one
write port and one read port. It runs at 100 MHz with a read access of at most
4.0 ns, and it powers down between uses. The array of 8T cells keeps its data on
the always-on rail VDDAO, while the periphery sits on VDDP behind PMOS headers from
VDD. A small sequencer on VDDAO stages the headers and holds every wordline clamped
until the periphery has settled.

Block diagram
-------------

::

              WA[3:0] WE WD[15:0]                    RA[3:0] RE
                   |      |                              |
            +------v--+ +-v------------+          +------v------+
            | wflops  | | write drv x16 |         | rlatches    |
            +----+----+ +------+--------+         +------+------+
                 |             | WBL/WBLB x16            |
          +------v------+  +---v-------------+    +------v------+
          | wdecoder    |=>| array 16x16 8T  |<===| rdecoder    |
          | predec+rows |  | on VDDAO, drawn |    | drawn       |
          +------+------+  +---+-------------+    +------+------+
                 | WWL x16     | RBL x16                 | RWL x16
                 +--clamps--+  +---v-------------+ +--clamps--+
                            |  | precharge+sense |
                            |  | latch, RD drive |--> RD[15:0]
          VDD --[headers]-- VDDP (periphery)     +-- RD clamps
          PD RST_N CLK --> sequencer (VDDAO) --> HDR_WEAK_N HDR_N CLAMP GUARD READY

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - rail
     - function
   * - CLK
     - in
     - VDDP, VDDAO
     - clock, every data, address and enable input is sampled at its rising edge and
       must stay stable until 1.0 ns after it
   * - WE, WA[3:0], WD[15:0]
     - in
     - VDDP
     - write enable, address and data
   * - RE, RA[3:0]
     - in
     - VDDP
     - read enable and address
   * - RD[15:0]
     - out
     - VDDP
     - read data, held through idle cycles, low while powered down
   * - PD
     - in
     - VDDAO
     - power-down request, launched just after a CLK rise, released by its fall
   * - RST_N
     - in
     - VDDAO
     - asynchronous reset to the powered-down state, held low until both rails are up
   * - READY
     - out
     - VDDAO
     - periphery up and clamps released
   * - VDD, VDDAO, VSS
     - supply
     -
     - periphery supply, always-on rail, ground

Every input pin lands first on the gate of an inverter, so a pin held high while
VDDP is collapsed draws no current. Each input is driven in the benches through
1 kOhm with 100 ps edges, and RD and READY each drive 10 fF.

Timing
------

The read port works in the high phase of CLK and the write port in the low phase,
so a read and a write of the same word in one cycle return the old data. An access
is qualified by READY at the edge that samples it.

::

    CLK      __/~~~~~~~~\________/~~~~~~~~\________
    RE, RA   X  read 3   X        X  idle    X
    WE, WA   X  write 3  X        X          X
    RWL3     ___/~~~~\_______________________________   high phase
    WWL3     ____________/~~~~~\_____________________   low phase
    RD       ==old=X(t_access)=word 3 before the write==== held

- A read of word A at edge n drives RD with word A as it stood before the write of
  edge n, within t_access of the edge. RD then holds through idle cycles until the
  next read, and it changes only in the bits that differ.
- A write at edge n lands in the low phase after edge n, and a read at edge n+1
  returns it.

Every data, address and enable input must be held until 1.0 ns after the CLK rise,
the time at which every bench launches them. Hold below 1.0 ns is not
characterised. WD driven from a flop on the same CLK changes at that flop's
clock-to-output, before the write-data flops have captured it, since they take
their clock two gates after that of the enable and address flops. The write then
stores the next cycle's data.

Power-down and wake-up follow the sequencer. PD sampled high at edge n drops READY
at once, closes the clamps and GUARD at n+1 and turns the headers off at n+2, so a
read or write sampled together with PD still completes. The fall of PD, launched
just after a CLK rise, turns the weak header bank on. The strong bank follows at the
next edge (edge 0), the clamps open and READY rises at the CLK fall after it, and
the first access is taken at edge 1.

.. image:: datasheet_wakeup.png

Electrical characteristics
--------------------------

Every figure below comes from the CI run of commit 77d9226 (``.ci/run`` on a clean
clone, ``signoff run signoff/abalone_file.toml``). The whole-circuit rows simulate
the extracted netlists of the array and the read decoder with the capacitance of
their drawn wires, and the rest of the macro as schematic with estimated wire loads. The cell rows use the
bitcell's schematic. The model's row compares the real-number model with a
transistor read of the whole circuit at the same corner. The corners are tt (1.8 V,
27 C), slow (ss, 1.62 V, -20 C), fast (ff, 1.98 V, 85 C), sf (1.62 V, -20 C) and fs
(1.62 V, 85 C), with VDDAO at VDD.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - figure
     - limit
     - margin
     - netlist
   * - read_access
     - tt
     - 1.553 ns
     - at most 4 ns
     - 2.447 ns
     - whole circuit, extracted array and decoder
   * - read_access
     - slow
     - 2.366 ns
     - at most 4 ns
     - 1.634 ns
     - whole circuit, extracted array and decoder
   * - read_access
     - fast
     - 1.176 ns
     - at most 4 ns
     - 2.824 ns
     - whole circuit, extracted array and decoder
   * - read_access
     - sf
     - 1.949 ns
     - at most 4 ns
     - 2.051 ns
     - whole circuit, extracted array and decoder
   * - read_access
     - fs
     - 1.998 ns
     - at most 4 ns
     - 2.002 ns
     - whole circuit, extracted array and decoder
   * - march
     - tt
     - 0 bits
     - at most 0 bits
     - 0 bits
     - whole circuit, extracted array and decoder
   * - march
     - slow
     - 0 bits
     - at most 0 bits
     - 0 bits
     - whole circuit, extracted array and decoder
   * - march
     - fast
     - 0 bits
     - at most 0 bits
     - 0 bits
     - whole circuit, extracted array and decoder
   * - march
     - sf
     - 0 bits
     - at most 0 bits
     - 0 bits
     - whole circuit, extracted array and decoder
   * - march
     - fs
     - 0 bits
     - at most 0 bits
     - 0 bits
     - whole circuit, extracted array and decoder
   * - wake_up
     - tt
     - 21.17 ns
     - at most 30.00 ns
     - 8.829 ns
     - whole circuit, extracted array and decoder
   * - wake_up
     - slow
     - 21.98 ns
     - at most 30.00 ns
     - 8.021 ns
     - whole circuit, extracted array and decoder
   * - wake_up
     - fast
     - 20.8 ns
     - at most 30.00 ns
     - 9.198 ns
     - whole circuit, extracted array and decoder
   * - wake_up
     - sf
     - 21.61 ns
     - at most 30.00 ns
     - 8.387 ns
     - whole circuit, extracted array and decoder
   * - wake_up
     - fs
     - 21.57 ns
     - at most 30.00 ns
     - 8.43 ns
     - whole circuit, extracted array and decoder
   * - powerdown_current
     - fast
     - 0.05521 uA
     - at most 1.5 uA
     - 1.445 uA
     - whole circuit, extracted array and decoder
   * - write_margin
     - slow, least of 100 samples
     - 388.6 mV
     - at least 150.0 mV
     - 238.6 mV
     - schematic cell
   * - hold_margin
     - fast at 1.62 V, least of 100 samples
     - 567.9 mV
     - at least 350.0 mV
     - 217.9 mV
     - schematic cell
   * - active_power
     - tt
     - 0.7961 mW
     - at most 0.8 mW
     - 0.003883 mW
     - whole circuit, extracted array and decoder
   * - function_typical
     - tt
     - 0 bits
     - at most 0 bits
     - 0 bits
     - whole circuit, extracted array and decoder
   * - model_agreement
     - tt
     - 1.766 %
     - at most 15.00 %
     - 13.23 %
     - model against the whole circuit, extracted array and decoder
   * - model_agreement
     - slow
     - 2.152 %
     - at most 15.00 %
     - 12.85 %
     - model against the whole circuit, extracted array and decoder
   * - model_agreement
     - fast
     - 1.734 %
     - at most 15.00 %
     - 13.27 %
     - model against the whole circuit, extracted array and decoder
   * - model_agreement
     - sf
     - 3.918 %
     - at most 15.00 %
     - 11.08 %
     - model against the whole circuit, extracted array and decoder
   * - model_agreement
     - fs
     - 1.525 %
     - at most 15.00 %
     - 13.47 %
     - model against the whole circuit, extracted array and decoder
   * - logic_bench
     - no corner
     - 0 failures
     - at most 0 failures
     - 0 failures
     - model and sequencer RTL in Icarus
   * - logic_reset
     - no corner
     - 0 unknowns
     - at most 0 unknowns
     - 0 unknowns
     - model and sequencer RTL in Icarus
   * - flow_violations
     - no corner
     - 0 violations
     - at most 0 violations
     - 0 violations
     - routed sequencer
   * - flow_slack_slow
     - slow Liberty, 5% derate
     - 0.2247 ns
     - at least 0 ns
     - 0.2247 ns
     - routed sequencer
   * - flow_slack_fast
     - fast Liberty, 5% derate
     - 0.1082 ns
     - at least 0 ns
     - 0.1082 ns
     - routed sequencer
   * - read_access_stretch
     - tt
     - 1.553 ns
     - at most 2.5 ns (stretch)
     - 0.9473 ns
     - whole circuit, extracted array and decoder
   * - march_150
     - tt
     - 0 bits
     - at most 0 bits (stretch)
     - 0 bits
     - whole circuit, extracted array and decoder
   * - sequencer_leakage
     - fast Liberty at 100 C
     - 374.4 nW
     - reported only
     -
     - fast Liberty of the routed cells
   * - sequencer_sequence
     - tt
     - 0 levels
     - at most 0 levels
     - 0 levels
     - synthesised sequencer, kit cell SPICE
   * - sequencer_sequence
     - slow
     - 0 levels
     - at most 0 levels
     - 0 levels
     - synthesised sequencer, kit cell SPICE
   * - sequencer_sequence
     - fast
     - 0 levels
     - at most 0 levels
     - 0 levels
     - synthesised sequencer, kit cell SPICE
   * - cell_leakage
     - fast
     - 0.1037 nA
     - at most 3.1 nA
     - 2.996 nA
     - schematic cell
   * - header_droop
     - fast
     - 4.517 %
     - at most 5 % (project row)
     - 0.4829 %
     - whole circuit, extracted array and decoder
   * - replica_margin
     - tt, least of 30 samples
     - 189.6 ps
     - at least 10.00 ps
     - 179.6 ps
     - extracted decoder
   * - unselected_read_wordline
     - tt, highest of 30 samples
     - 1.659 mV
     - at most 200.0 mV
     - 198.3 mV
     - extracted decoder
   * - replica_mismatch
     - slow, least of 30 samples
     - 288.9 ps
     - at least 200 ps (project row)
     - 88.94 ps
     - replica and two data columns, extracted decoder

Active power is the worst of three patterns with both ports busy in every cycle:
random reads and writes (0.713 mW), reads of all-ones words with writes flipping every
bit (0.796 mW), and the worst pattern, with every address, data and RD bit of both
ports flipping in every cycle (0.796 mW). It holds 0.8 mW at each, and misses the
0.72 mW that we aim at by about 11% (``doc/failures.rst``). The header_droop row holds
VDDP within 5% of VDD through the read access bench's timed reads. The drop was 3.83%,
3.36%, 4.52%, 4.08% and 3.77% at tt, slow, fast, sf and fs. The replica_mismatch row
holds the output latch opening at least 200 ps after the later of two data columns'
sense outputs, under mismatch at slow, so that RD cannot glitch.
In the power-down run at fast, with every address and data pin held high, VDD drew
0.009 uA and VDDAO 0.040 uA. The array's and the read decoder's own configurations
gave a read bitline delay of 0.249, 0.423 and 0.174 ns against 0.5 ns, and a read
wordline delay of 0.532, 0.772 and 0.419 ns against 0.8 ns, at tt, slow and fast on
their extracted netlists (``doc/layout.rst``).

Read access at each corner, with the model's error against the transistors above
each bar:

.. image:: datasheet_access.png

A read of word 0, a 1 after 0, at typical:

.. image:: datasheet_read.png

The cell margins under mismatch:

.. image:: datasheet_margins.png

Model
-----

``model/abalone_file.sv`` is a real-number SystemVerilog model of the macro, with
the supplies as real inputs and the supply currents (``I_VDD_UA``, ``I_VDDAO_UA``)
as real outputs. It instances the sequencer RTL, so its power-down and wake-up
sequence is the one that is synthesised. It samples every input at the CLK rise
with no hold check, so a system simulation with it does not show a write lost to
WD changing too soon after the rise. Read access is the sum of six stages, each a
parameter.

.. list-table::
   :header-rows: 1

   * - parameter
     - stage
   * - ``CLOCK_NS``
     - CLK to the read phase clock
   * - ``PREDECODE_NS``
     - read phase to the last unselected predecode line's fall
   * - ``REPLICA_NS``
     - that fall to WLEN, through the replica line
   * - ``WORDLINE_NS``
     - WLEN to the read wordline, through the row gate and its driver
   * - ``BITLINE_NS``
     - read wordline to the output latch opening, through the replica column
   * - ``OUTPUT_RISE_NS``, ``OUTPUT_FALL_NS``
     - latch opening to RD rising (a read of 1) or falling (a read of 0)

The model bench (``scripts/model_bench.py``, bench ``model``) sets them at each
corner from block runs: the periphery of the macro with rows 0 and 15 and column 0
of the array, fed from the bench supply, and a deck of two retaining cells and the
headers. ``scripts/model_parameters.py`` takes each shared stage from the slower of
the two reads. The energies per cycle and per access, and the leakage, come from the
same runs. The time constant of VDDP under the weak header alone is the model's own
default of 3 ns, since no block run measures it. A short transistor read of the whole
circuit at the same corner, with the extracted decoder, is the reference.

The parameters at each corner, from the same CI run:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
     - sf
     - fs
   * - ``CLOCK_NS``
     - 0.2477
     - 0.3439
     - 0.1991
     - 0.3112
     - 0.2924
   * - ``PREDECODE_NS``
     - 0.1894
     - 0.2818
     - 0.1432
     - 0.2279
     - 0.2545
   * - ``REPLICA_NS``
     - 0.2
     - 0.2904
     - 0.1582
     - 0.2579
     - 0.2399
   * - ``WORDLINE_NS``
     - 0.1686
     - 0.2448
     - 0.1321
     - 0.2125
     - 0.2118
   * - ``BITLINE_NS``
     - 0.5204
     - 0.8274
     - 0.3816
     - 0.6263
     - 0.7004
   * - ``OUTPUT_RISE_NS``
     - 0.1517
     - 0.2517
     - 0.1054
     - 0.2387
     - 0.1629
   * - ``OUTPUT_FALL_NS``
     - 0.1978
     - 0.3164
     - 0.1411
     - 0.228
     - 0.2623
   * - model read access (ns)
     - 1.524
     - 2.305
     - 1.155
     - 1.874
     - 1.961
   * - transistor read access (ns)
     - 1.551
     - 2.356
     - 1.175
     - 1.95
     - 1.991
   * - error (%)
     - 1.766
     - 2.152
     - 1.734
     - 3.918
     - 1.525
   * - ``CLOCK_ENERGY_PJ``
     - 3.795
     - 2.922
     - 4.987
     - 2.958
     - 3.172
   * - ``READ_ENERGY_PJ``
     - 3.313
     - 2.666
     - 4.544
     - 2.636
     - 2.772
   * - ``WRITE_ENERGY_PJ``
     - 1.955
     - 1.598
     - 2.598
     - 1.418
     - 1.619
   * - ``ARRAY_LEAKAGE_NA``
     - 2.227
     - 1.507
     - 26.1
     - 1.487
     - 29.28
   * - ``HEADER_LEAKAGE_NA``
     - 0.007842
     - 0.005472
     - 0.07303
     - 0.005377
     - 0.08788

The read access is the worse of a read of 1 after 0 at word 0 and a read of 0 after
1 at word 15. The model reads 1.5 to 4% fast of the transistors at every corner. Its
block deck drives VDDP from the bench supply rather than through the headers and
holds only part of the array, and we have not separated the two effects.
The clock energy is drawn in every awake cycle, the read and write energies on top of
it in a cycle with that access, and the write energy is that of a write that flips
all 16 bits. The leakage of the array is for as many stored ones as zeros.

Modes
-----

- Active. Reads and writes as above. Both ports may be busy in every cycle.
- Idle. With RE and WE low, no wordline rises and RD holds. The clocks and both
  predecoders still switch.
- Power-down. The headers are off and VDDP collapses, every wordline and RD are
  clamped low, and the array retains its data on VDDAO. Accesses are ignored, and
  READY and RD read 0.
- Reset. RST_N low forces the powered-down state at once. We simulated RST_N
  falling 0.3 ns after the edge that samples a read and a write of the same word
  (``benches/reset_in_flight.sp``, at tt in ``make datasheet_waves`` on commit
  77d9226). GUARD falls with RST_N, so the write never reaches its row and the word
  keeps its old data, RD read 0 before the next edge, and the read after the
  wake-up that follows returned the old word. No other cell changed state.
- Power-up. VDD and VDDAO may rise in either order, with RST_N held low until both
  are in range. In ``make powerup`` at slow and fast on commit 9e00f3d no wordline
  passed 0.184 V before the first access, READY stayed below 0.18 V in reset, and no
  cell changed state after RST_N rose (``doc/powerup.rst``).

Not checked
-----------

- The macro has no feedback amplifier and no self-biased block, so it has no
  stability or start-up rows. The sense is a skewed inverter and the headers are
  switches.
- Noise is not simulated, since ngspice's devices are silent in transient, and no
  row depends on it.
- The powerdown current is an upper bound, since the bench starts from VDDP at 0 V,
  which gives the headers their full drain voltage.
- Only the array and the read decoder are drawn. Every other block is schematic
  with estimated wire loads, and the sequencer's routed layout is not simulated.
- The model's time constant of VDDP under the weak header is not measured, and the
  sequencer's leakage is not in the model's ``I_VDDAO_UA``.
