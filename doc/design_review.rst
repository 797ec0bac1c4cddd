Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases through it and reported
faults they could show. A second reading of the plan and the specification added
three cases (S1 to S3), a second review after the first cut added R10 to R14, a third
after the specification stood added R15 to R23, and a reading of the work on the core
and the views added R24 to R28. The table keeps the failing case, its severity, the fix
and the test or run that covers it. R21, R22, R23, R27 and R28 belong to the macro's
views and model and are not in this table yet. A covering run that is not built yet is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The sequencer was clocked at 100 MHz through power-down. A kit flop costs
       about 0.05 pJ a cycle at the fast corner, so four to six flops draw 10 to
       18 uA against the 1.5 uA limit.
     - fatal
     - The sequencer clock is CLK OR ASLEEP through one kit OR2. ASLEEP rises
       with the headers turning off and falls as soon as PD falls.
     - powerdown bench, with CLK running at 100 MHz while it averages the rail
       currents
   * - R2
     - Wake-up was counted from edge 0, but PD falls just after the edge before
       it, so release to data took about 33.7 ns at slow.
     - serious
     - The weak header follows PD directly, the strong bank turns on at edge 0,
       the clamps open and READY rises at the following CLK fall, and the first
       access is sampled at edge 1.
     - wakeup bench at every corner, timed from the 50% fall of PD launched
       just after a CLK rise
   * - R3
     - A write sampled while READY was low was still performed, because READY
       rose at the CLK fall that opens that write's phase. A retained word was
       overwritten.
     - serious
     - WE and RE are ANDed with READY ahead of their flop and latch, so an access
       is qualified at the edge that samples it. GUARD also gates both wordline
       enables.
     - wakeup bench writes a retained word at the entry edge after PD (READY
       low) and at edge 0, and reads the old data back
   * - R4
     - RD was driven to 0 in every cycle without a read, because the output latch
       opened whenever CLK was high.
     - serious
     - The output latch opens only in the high phase of a cycle whose latched RE
       is set.
     - march bench, read followed by an idle cycle and a sample
   * - R5
     - The powerdown and wakeup benches never reached a collapsed periphery, since
       VDDP leaks down in microseconds at fast and in milliseconds at slow.
     - serious
     - The wakeup bench collapses VDDP with a bench-side kit NMOS while the
       headers are off. The powerdown bench starts with VDDP at 0 V, an upper
       bound on the header current.
     - wakeup and powerdown benches print VDDP where they measure
   * - R6
     - RST_N released before VDD is up let the sequencer open the clamps while
       the row logic was undefined, and the header outputs were unknown after
       reset with no clock.
     - serious
     - RST_N is held low until both rails are in range and forces the
       powered-down state at once.
     - sequencer_block bench at tt, slow and fast, with RST_N falling while the
       periphery runs; the power-up runs at slow and fast with each rail first
       (``doc/powerup.rst``); the Icarus reset test (logic_reset), RST_N low
       with and without the clock
   * - R7
     - The RD clamps fought the RD drivers through the entry cycle, 5 to 10 mA
       at fast.
     - minor
     - RD is the output latch ANDed with GUARD, so the driver takes RD low
       itself before the clamp closes.
     - wakeup bench, RD below 0.2 V from 1 ns after GUARD falls until the
       release
   * - R8
     - The march rule "read word i while writing word i-1" fails correct
       silicon in descending elements.
     - minor
     - The write trails the read by one word in the element's own order.
     - march bench at every corner
   * - R9
     - The active-power budget left out clocks, replica lines, WLENs and RD, about
       6.6 pJ a cycle rather than 5.2 pJ.
     - minor
     - Budget recounted. The WA and WD flops are clock-gated by WE if the power
       bench shows less than 0.1 mW margin.
     - power bench at typical
   * - S1
     - A write and a read sampled at the same edge as PD were accepted while
       READY was still high, and then lost, because the clamps, the WLEN guards
       and the RD gating acted from that same edge.
     - serious
     - READY falls at edge n and refuses new accesses. GUARD falls and CLAMP
       rises at edge n+1, and the headers turn off at edge n+2.
     - wakeup bench at every corner, a write and a read sampled with PD, checked
       after the release; sequencer_block bench for the edge of each output
   * - S2
     - A one-cycle PD pulse left edge n+1 both the header turn-off of the entry
       and edge 0 of the release, and the wake-up could exceed 30 ns.
     - serious
     - If PD is low at edge n+1 the sequencer returns to run at that edge, and
       the headers never open. PD low at edge n+2 makes that edge edge 0 of a
       release with the headers still on.
     - wakeup bench at every corner, a one-cycle PD pulse and reads after it;
       sequencer_block bench, pulses of one and two cycles; the Icarus logic
       bench (logic_bench), pulses of one and two cycles
   * - S3
     - Write margin was defined for one data value and hold margin for one
       stored state, so a mismatch sample weak on the other side passed.
     - serious
     - Every mismatch sample measures both write values and both stored states
       and reports the smaller of each pair.
     - cell_margin bench, 100 samples at slow and at fast 1.62 V
   * - R10
     - Every whole-circuit run holds about 2.9 GB and ``signoff run`` started
       one run per core, so eight runs held 23.9 GB of 24 GB. CI on two cores
       would have needed about 90 minutes before any accuracy fix.
     - serious
     - ``.ci/run`` picks ``signoff run -j`` from the memory it finds and
       prints it. The longest benches are listed first, and the march,
       wake-up and power sequences are only as long as their cases need.
     - ``.ci/run`` prints its job count; run time and peak memory of a clean
       run in the README
   * - R11
     - With VDDP collapsed and the address and data pins held high, the pins
       forward-biased the transmission gates of the input flops and latches,
       drew 177 uA at fast and lifted VDDP to 1.48 V.
     - serious
     - Every input pin lands first on the gate of a VDDP inverter, so no pin
       touches a diffusion in the periphery's well.
     - powerdown bench at fast with every pin high and in a mixed pattern,
       with each pin's current counted in current_ua
   * - R12
     - Reads of all-ones words every cycle with writes alternating 0x0000 and
       0xFFFF drew 0.956 mW at tt against 0.8 mW. RD returned to 0 at the
       start of every read, and phase_gen alone drew 132 uA.
     - serious
     - The output latch opens only once a replica of the read bitline has
       resolved, so RD changes only with the data, and the phase clocks are
       sized to their loads.
     - power bench at tt, the worse of random and bit-flipping data as
       active_mw
   * - R13
     - After a release RD showed the output latches' power-up state until the
       first read.
     - minor
     - GUARD low clears the output latch, so RD reads 0 from the release to
       the first read.
     - wakeup bench at every corner, RD below 0.2 V from the release to the
       first read's edge
   * - R14
     - With a 1 ns largest step and trapezoidal integration, 53 of the 256
       cells of the smoke bench at tt ended in a state that no write had set,
       and no bench looked at those cells.
     - serious
     - Trapezoidal integration with a 300 ps largest step and device bypass,
       chosen by a study against a 20 ps step, with a truncation factor of 3
       where the figure is a delay or a level. Every whole-circuit bench checks
       all 256 cells' final states against the contents its sequence implies.
     - the cell-state check in every whole-circuit bench, the study in
       ``doc/step_study.rst``
   * - R15
     - With VDD up first at fast the read wordlines reached 0.213 V while VDDAO
       was 0 V, since the clamps and GUARD float without VDDAO and the
       periphery's nodes ride at a fraction of VDDP as it slews up.
     - serious
     - A PMOS from VDDP to each row enable's inverted node, gated by the VDDAO
       rail, holds both row enables low while VDDAO is down. The drawn array's
       wordlines then followed the VDDAO ramp by coupling until the clamps
       switched, and with VDD first at slow the header banks stayed nearly off.
       An inverter of VDDAO on VDD now holds the weak bank on until VDDAO is up,
       and the clamp buffer carries CLAMP up with the VDDAO ramp, so every run
       stays under 0.2 V.
     - ``make powerup`` at slow and fast in both rail orders, highest read and
       write wordline, ``doc/powerup.rst``
   * - R16
     - Active power held only with addresses stepping one word at a time. With
       every address, data and RD bit of both ports flipping in every cycle the
       schematic drew 0.829 mW, and the write decoder's 6 fF wire estimates were
       a third of what the drawn read decoder shows.
     - serious
     - The write decoder's wires come from the read decoder's extraction, the
       power bench runs the worst pattern beside random and flipping data, and
       energy was cut in the decoders' wires and stages, the phase clocks, the
       write drivers and the RD drivers (``doc/failures.rst``). The worst
       pattern holds 0.8 mW, and the 0.72 mW aim is missed by about 10%.
     - power bench at tt, active_power
   * - R17
     - No run put mismatch between the replica column and the data columns,
       and a data column later than the replica would glitch RD.
     - serious
     - A block bench of the replica column, two data columns at the ends of
       the wordline, the phase generator, the extracted read decoder and all 16
       output latches at slow, 30 samples.
     - replica_mismatch row, at least 200 ps
   * - R18
     - Every corner and crossing tied VDD and VDDAO together, though they may
       come from separate supplies.
     - minor
     - Two crossings at the slow process with the supply and the always-on rail
       at opposite ends, for the march and read access.
     - ``make crossings``, ``doc/corners.rst``
   * - R19
     - The decoder's row rails ran to the edge where the array abuts, so an
       array with its rails at its edge would short VDDP to VDDAO. A copy of the
       drawn array with its rails carried to its edge showed the short in LVS.
     - serious
     - Both blocks keep 0.7 um clear of the shared edge except the read
       wordlines, with VSS on the same rails, and the wells stand 6 um apart.
       The decoder's strips now stand in one stack beside its rows, so it is as
       tall as the rows and its clock and predecode lines lost about a quarter
       of their wire.
     - DRC and LVS of ``read_core``, the decoder abutted to the array, in
       ``signoff/read_decoder.toml``
   * - R20
     - The read row drivers were sized for 16 um of access gate and 10 fF, and
       the cells present 17 gates of 0.42 um.
     - minor
     - The drawn wordline carries 19.7 fF of wire in the array, so the whole load
       is 32.5 fF and the drivers keep their size. The row gate's NMOS stack went
       to the unit width, 0.09 pJ a read less for 18 ps.
     - read_wordline_delay on the extracted decoder with the array's load, and
       read_access on the whole circuit
   * - R24
     - The array's row first stopped at the read bitline at 0.65 of the supply,
       about 70 ps short of the sense inverter it budgets.
     - serious
     - The row runs from the wordline at half supply, driven by a drawn-size row
       driver, to the slowest column's sense output at half supply, reading a 1
       in every column.
     - bitline_block, read_bitline_delay in ``signoff/array.toml``
   * - R25
     - A configuration of the bitcell's own would run the margin samples twice,
       and a drawn bitcell in the whole-circuit configuration would hide the
       planted bitcell fault.
     - serious
     - The bitcell is drawn only inside the array. Its margins are DC figures
       set by its sizes, which the array's LVS holds.
     - array LVS, cell_margin and cell_leakage on the schematic cell
   * - R26
     - 0.72 mW at the worst pattern as a condition of done, with the largest
       items held by the dynamic predecoders, read_wordline_delay and the 10 fF
       loads.
     - serious
     - The locked 0.8 mW must hold at the worst pattern, and 0.72 mW is an aim.
       The locked row now takes the worst of random data, flipping data and the
       worst pattern, and the project's own row for the worst pattern went.
     - power bench at tt, active_power
