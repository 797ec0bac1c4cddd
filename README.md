# abalone-file

abalone-file is a 16-word by 16-bit register file hard macro in SKY130, with one
write port and one read port. It runs at 100 MHz with a read access of at most
4.0 ns, and it powers down between uses. The array of 8T cells retains its data on
the always-on rail VDDAO, while the periphery sits on VDDP behind PMOS headers from
VDD. A small sequencer in SystemVerilog, synthesised to the kit's standard cells on
VDDAO, stages the headers and holds every wordline clamped until the periphery has
settled.

The circuits are hand-written SPICE on sky130A `nfet_01v8` and `pfet_01v8`, with
junction areas on every device. The 16 x 16 array of 8T cells with its replica column
(`layout/array.py`) and the read decoder (`layout/rdecoder.py`) are drawn with gdstk
scripts, checked in Magic, KLayout and netgen, alone and abutted, and every bench
simulates their extracted netlists. The rest of the macro is schematic, with estimated
wire loads. A real-number SystemVerilog model (`model/abalone_file.sv`) takes its
stage delays, energies and leakage from block runs at each corner, self-checking
Icarus benches run it around the sequencer RTL, and the sequencer goes through the
kit's stock OpenROAD flow. `doc/datasheet.rst` is the datasheet. The output latches
open from a replica read column, so RD changes only when the read data does, and every
input pin lands on the gate of a VDDP inverter, so a pin held high cannot feed a
collapsed periphery.

```
            WA[3:0] WE WD[15:0]                    RA[3:0] RE
                 |      |                              |
          +------v--+ +-v------------+          +------v------+
          | wflops  | | write drv x16 |         | rlatches    |
          +----+----+ +------+--------+         +------+------+
               |             | WBL/WBLB x16            |
        +------v------+  +---v-------------+    +------v------+
        | wdecoder    |=>| array 16x16 8T  |<===| rdecoder    |
        | predec+rows |  | on VDDAO        |    | predec+rows |
        +------+------+  +---+-------------+    +------+------+
               | WWL x16     | RBL x16                 | RWL x16
               +--clamps--+  +---v-------------+ +--clamps--+
                          |  | precharge+sense |
                          |  | latch, RD drive |--> RD[15:0]
        VDD --[headers]-- VDDP (periphery)     +-- RD clamps
        PD RST_N CLK --> sequencer (VDDAO) --> HDR_WEAK_N HDR_N CLAMP GUARD READY
```

## Results

The whole-circuit figures below simulate the extracted array and read decoder, with
the capacitance of their drawn wires, and the rest of the macro as schematic with
estimated wire loads. signoff's own table calls these rows "met on the schematic",
since most of the macro is, but each run's `cells.spice` holds `array` and `rdecoder` as
Magic extracted them. The cell rows use the bitcell's schematic, and the sequencer row
the kit's cell SPICE. The model's row compares the real-number model with a transistor
read of the whole circuit at the same corner, the logic rows run the model and the
sequencer RTL in Icarus, and the flow rows come from the routed sequencer.

The **CI run** made them: `.ci/run` on a clean clone of commit 77d9226 with an empty
HOME, on 8 cores. Its `signoff run` of `signoff/abalone_file.toml`,
`signoff/array.toml` and `signoff/read_decoder.toml` each ended in `SIGNOFF PASS`.
Every whole-circuit bench runs with trapezoidal integration, a 300 ps largest step and
device bypass, with a truncation factor of 3 where its figure is a delay or a level
(`doc/step_study.rst`), and checks all 256 cells' final states against the contents
that its sequence implies. All of them ended with no cell in a wrong state.

### Rows of the specification

| row | corners | worst figure | limit | netlist | status |
|---|---|---|---|---|---|
| function_typical | tt | 0 wrong bits | 0 | extracted array and decoder | met |
| read_access | tt, slow, fast, sf, fs | 2.366 ns at slow | at most 4.0 ns | extracted array and decoder | met |
| march | tt, slow, fast, sf, fs | 0 wrong bits | 0 | extracted array and decoder | met |
| wake_up | tt, slow, fast, sf, fs | 21.98 ns at slow | at most 30 ns | extracted array and decoder | met |
| powerdown_current | fast | 0.055 uA | at most 1.5 uA | extracted array and decoder | met |
| write_margin | slow, 100 samples | 388.6 mV | at least 150 mV | schematic cell | met |
| hold_margin | fast at 1.62 V, 100 samples | 567.9 mV | at least 350 mV | schematic cell | met |
| active_power | tt | 0.796 mW | at most 0.8 mW | extracted array and decoder | met |
| read_access_stretch | tt | 1.553 ns | at most 2.5 ns | extracted array and decoder | met |
| march_150 | tt | 0 wrong bits | 0 | extracted array and decoder | met |
| read_bitline_delay | tt, slow, fast | 0.423 ns at slow | at most 0.5 ns | extracted array | met |
| read_wordline_delay | tt, slow, fast | 0.772 ns at slow | at most 0.8 ns | extracted decoder | met |
| sequencer_sequence | tt, slow, fast | 0 wrong levels | 0 | kit cells | met |
| cell_leakage | fast | 0.104 nA | at most 3.1 nA | schematic cell | met |
| header_droop | fast | 4.52% | at most 5% | extracted array and decoder | met |
| replica_margin | tt, 30 samples | 189.6 ps | at least 10 ps | extracted decoder | met |
| unselected_read_wordline | tt, 30 samples | 1.66 mV | at most 200 mV | extracted decoder | met |
| replica_mismatch | slow, 30 samples | 288.9 ps | at least 200 ps | extracted decoder, schematic columns | met |
| model_agreement | tt, slow, fast, sf, fs | 3.92% at sf | at most 15% | model against extracted array and decoder | met |
| logic_bench | none | 0 failures | 0 | model and sequencer RTL | met |
| logic_reset | none | 0 unknowns | 0 | model and sequencer RTL | met |
| flow_violations | none | 0 | 0 | routed sequencer | met |
| flow_slack_slow | slow Liberty | 0.2247 ns | at least 0 | routed sequencer | met |
| flow_slack_fast | fast Liberty | 0.1082 ns | at least 0 | routed sequencer | met |
| sequencer_leakage | fast Liberty | 374.44 nW | reported only | routed sequencer | stretch |

read_bitline_delay belongs to `signoff/array.toml` and read_wordline_delay to
`signoff/read_decoder.toml`. Both found no DRC error in Magic or KLayout and an LVS
match in netgen, for each block alone and, in the decoder's configuration, for the two
abutted (`doc/layout.rst`). replica_mismatch is the project's own row, and puts
mismatch between the replica column and two data columns at the ends of the wordline.
header_droop is too, and holds the strong header bank to the drop under 5% of VDD that
it is sized for, from the read access bench's four timed reads at the corner where the
drop is largest.
The planted faults are all caught.

| fault | slip | caught by |
|---|---|---|
| bitcell_short_pullup | one bitcell pull-up at minimum length | cell_leakage, 3.73 nA |
| header_bank_narrow | strong header bank 16 um wide for 160 um | header_droop, 18.2% |
| sequencer_clamp_early | clamps and GUARD released at the edge that turns the strong headers on | logic_bench, 16 failures |
| row_stack_narrow | drawn row NAND stack 1.16 um for 1.26 um | LVS of rdecoder |
| read_stack_narrow | drawn read stack 0.38 um for 0.42 um in every cell | LVS of array |

Active power is the worst of three patterns with both ports busy in every cycle. In the
same run random reads and writes drew 0.713 mW, reads of all-ones words with writes
flipping every bit 0.796 mW, and the worst pattern, with every address, data and RD bit
of both ports flipping in every cycle, 0.796 mW. The drawn read decoder and array had
put the worst pattern at 0.909 mW. The decoder's strips stacked beside its rows, the
write decoder's wires taken from that extraction, and smaller decoder, phase clock,
write driver and RD stages brought it under 0.8 mW, about 11% over the 0.72 mW that
we aim at (`doc/failures.rst`). The 20 ps reference of the step study put the same
bench at 0.797 mW.

### Figures at each corner

| corner | read access (ns) | wake-up (ns) | read bitline delay (ns) | read wordline delay (ns) | model error (%) | header droop (%) |
|---|---|---|---|---|---|---|
| tt | 1.553 | 21.17 | 0.249 | 0.532 | 1.77 | 3.83 |
| slow | 2.366 | 21.98 | 0.423 | 0.772 | 2.15 | 3.36 |
| fast | 1.176 | 20.80 | 0.174 | 0.419 | 1.73 | 4.52 |
| sf | 1.949 | 21.61 | not run | not run | 3.92 | 4.08 |
| fs | 1.998 | 21.57 | not run | not run | 1.53 | 3.77 |

All from the CI run. In the powerdown run at fast, with every address and data pin
held high, VDD drew 0.009 uA and VDDAO 0.040 uA. The cell margin runs gave write margins
from 388.6 to 625.0 mV at slow and hold margins from 567.9 to 634.9 mV at fast and
1.62 V.

### Recorded runs

These run outside CI, and their notes name their runs.

- `make step_study` compares transient settings against a 20 ps largest step
  (`doc/step_study.rst`). On commit f71965a the tight setting read 0.16% fast to 0.96%
  slow at the five corners, the 100 ps setting that the benches had used up to 4.28%
  slow, and every run kept every cell.
- `make crossings` runs each block's shortest bench at eight crossings of the supply,
  temperature and parasitic ranges, two of them with VDD and VDDAO at opposite ends,
  and the march at those two (`doc/corners.rst`). On commit bb9a8e2 all 58 runs met
  their rows. Read access was at most 2.366 ns, the header droop at most 4.52%, and
  the march lost no bit where the supplies part.
- `make powerup` ramps the rails in either order at slow and fast
  (`doc/powerup.rst`). On commit 9e00f3d all four runs ended with no failure. The
  highest wordline reached 0.184 V, read wordline with VDDAO first at slow, no cell
  changed state after RST_N, and READY rose with VDDP above 95% of VDD.
- `make array_plot` draws `doc/array_layout.png` and `doc/bitcell_layout.png` from
  the GDS on commit dac27aa, and `make layout_plot` draws `doc/rdecoder_layout.png`
  on commit 97589d6 (`doc/layout.rst`).
- `make datasheet_waves` runs the model's reference read and the wake-up bench at tt
  with their waveforms written out, and the reset-in-flight bench. On commit
  77d9226 all three ended with no failure, and `make datasheet_plots` drew the
  datasheet's curves from them and from the `values.csv` of the CI run of 77d9226.

### Sequencer flow

The sequencer goes alone through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
platform sky130hd) in `flow/sequencer.sh`, which is the bench `flow` and which
`make flow` runs into `build/flow`. The flow starts from the netlist that
`synth/sequencer.tcl` maps, so the OR2 clock gate and the four buf_4 pin drivers are the
cells that the SPICE benches simulate. The flow may not resize or remove them, and it
adds no port buffers.

- CLK runs at 10 ns, with a 5% derate early and late.
- PD and RST_N arrive at most 2.0 ns and at least 0.1 ns after the clock, and the outputs
  have 2.0 ns. These budgets count from the mean clock arrival at the registers, as
  sign-off counts them, so the flow reads the SDC again after the clock tree.
- Timing repair works at both corners at once, with 0.1 ns of setup and hold margin.
  The slow Liberty is ss_n40C_1v60, the nearest to the slow corner and slower here than
  ss_100C_1v60. The fast Liberty is ff_100C_1v95.
- After routing, OpenSTA times the routed netlist with the flow's own extraction, once at
  each Liberty in a session of its own. `scripts/flow_figures.py` reads those reports
  and the router's DRC report and antenna check.

The figures below come from the routed sequencer of the stock flow, in the CI run of
commit 49c8d38, where the flow bench took 53 s. In a run by hand it used two cores,
and openroad peaked at 0.6 GB.

| figure | value | limit |
|---|---|---|
| violations | 0 | at most 0 |
| slack_slow_ns | 0.2247 (hold) | at least 0 |
| slack_fast_ns | 0.1082 (hold) | at least 0 |
| sequencer_leakage_nw | 374.44 | reported only |

The routed sequencer has the 20 mapped cells and 6 that the flow added, three clkbuf_8
and a clkbuf_1 of the clock tree and two hold delay cells. Those six leak 91 nW of the
374 nW. The leakage is the fast Liberty's at 100 C, so it is no measure of the
power-down current that the SPICE benches give. The flow's extraction has one nominal
corner, whereas sign-off would time the slow corner with high RC and the fast one with
low RC. A first run with the port budgets counted from the CLK pin missed setup at
slow (`doc/failures.rst`).

### Run time

The CI run of commit 77d9226 took 28.2 minutes on 8 cores and 155 core-minutes
(9,144 s user and 180 s system time of `/usr/bin/time`), with nothing else running but
a sampler of the available memory. One whole-circuit run peaked at 2,946 MiB, and the
machine came down to 2.9 GiB available at the fullest. The CI run of commit 1ed1b72,
whose circuits and benches are those of 77d9226 and whose header_droop row was held at
slow, took 29.1 minutes and 160 core-minutes. The landed tree's CI run, of commit
c6b41e3 on the same machine, took 45.8 minutes and 211 core-minutes, and that of
1ac6d4e before it 39.9 minutes and 190. A later CI run of commit 3477601, whose circuits,
benches and configuration differ from 77d9226 only in comments, took 25.5 minutes and
136 core-minutes (7,997 s user and 168 s system), with the same peak of 2,946 MiB, and
gave the same `values.csv` to the last printed digit.

Four changes brought the time down.

- The benches run at the step study's settings, a 300 ps largest step with device
  bypass, and a truncation factor of 3 only where the figure is a delay or a level
  (`doc/step_study.rst`). In the study the march at tt took 637 s where it took
  1,055 s at 100 ps.
- Each whole-circuit bench lost its second reset cycle, since the sequencer's reset is
  asynchronous, and its trailing idle cycle. The wake-up bench lost two of its four
  sleep cycles, since the bleeder has VDDP at 0 V within the first, and the march one
  cycle by reading in the cycle of its last write.
- The narrow header bank is caught by the header_droop row from one read access run at
  fast, where model_agreement needed the model bench at five corners two at a time. The
  faults took 142 s where they took 425 s.
- `.ci/run` gives the whole-circuit configuration seven runs at once, from the
  23,565 MiB available at 3,000 MiB a run with 2 GiB kept back. The drawn blocks'
  configurations, about 3,100 MiB between them, start once the 150 MHz march has
  started and 5,148 MiB are free. They started 14.3 minutes in and ended 7.3 minutes
  later, in the march's last minutes.

`signoff run` starts the benches in the order of the specification's rows, so the
150 MHz march still starts 14.3 minutes in, and runs alone in its configuration for
its last 5.8 minutes.
The rows took 25.6 minutes and the faults 2.4 minutes after them.

| bench | simulated time (ns) | wall time of one run in the CI run of 77d9226 (s) | corners in CI |
|---|---|---|---|
| march | 715 | 628 to 762 | tt, slow, fast, sf, fs |
| march150 | 478 | 683 | tt |
| power | 395 | 448 | tt |
| wakeup | 165 | 181 to 203 | tt, slow, fast, sf, fs |
| read_access | 125 | 147 to 160 | tt, slow, fast, sf, fs |
| powerdown | 305 | 123 | fast |
| smoke | 105 | 107 | tt |
| model | 55, and the block deck | 93 to 116 | tt, slow, fast, sf, fs |
| replica_mismatch | 20, block deck | 106 for the 30 samples side by side | slow |
| flow | the stock flow | 86 | none |

## Ports

| port | direction | rail | function |
|---|---|---|---|
| CLK | in | VDDP, VDDAO | clock, every data, address and enable input is sampled at its rising edge and must stay stable until 1.0 ns after it |
| WE, WA[3:0], WD[15:0] | in | VDDP | write enable, address and data |
| RE, RA[3:0] | in | VDDP | read enable and address |
| RD[15:0] | out | VDDP | read data, held through idle cycles, low while powered down |
| PD | in | VDDAO | power-down request, released by its falling edge |
| RST_N | in | VDDAO | asynchronous reset to the powered-down state |
| READY | out | VDDAO | periphery up and clamps released |
| VDD, VDDAO, VSS | supply | | periphery supply, always-on rail, ground |

The read port works in the high phase of CLK and the write port in the low phase,
so a read and a write of the same word in one cycle return the old data. An access
is qualified by READY at the edge that samples it. PD sampled at edge n drops
READY at once, closes the clamps and GUARD at n+1 and turns the headers off at
n+2, so a write or read sampled together with PD still completes.

## Set-up and main job

The project needs `signoff`, the sign-off command of this workplace, on the PATH,
with ngspice 45, Magic, netgen, KLayout, Yosys with the sky130 standard cells,
Icarus Verilog, OpenROAD with OpenSTA and OpenROAD-flow-scripts in `$FLOW_HOME`, make
and Python 3 with pip. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. The two commands below do all other set-up on a fresh machine.

```
make smoke    # builds the sequencer, writes four words and reads them back at typical
make test     # installs the Python packages and runs the script tests
```

`make layout` draws the array, the read decoder and the two abutted into `build/gds/`,
and every simulation target draws them first. `make flow` runs the sequencer's stock flow into
`build/flow`. `make powerup`, `make crossings`, `make step_study` and
`make datasheet_waves` make the recorded runs, and `make datasheet_plots` draws the
datasheet's curves from a sign-off run's `values.csv` and the waveform runs. Each
whole-circuit run holds about 3 GB, so give `make crossings` a `JOBS=N` to suit the
machine.

`make smoke` prints the row `function_typical` with the count of wrong bits.
`.ci/run` is what CI runs. It builds from source, draws the layouts, runs `make test`,
then `signoff run` whole on `signoff/abalone_file.toml` and, once its 150 MHz march has
started and memory is free, on one core each on `signoff/array.toml` and
`signoff/read_decoder.toml`, and prints `signoff/pending`. That list holds the locked rows
of the write decoder, the column periphery and the drawn macro, whose blocks are not
drawn yet and whose configurations are not built.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, the array, both decoders, the abutted decoder and array, and the top level |
| `layout/` | the gdstk scripts that draw the array, the read decoder and the two abutted |
| `rtl/`, `synth/` | the sequencer and its Yosys script |
| `model/` | the real-number model |
| `flow/` | the stock OpenROAD flow's settings and script for the sequencer |
| `benches/` | ngspice decks, one a figure family, and the Icarus benches |
| `scripts/` | netlist and bench generators, the logical-effort fit, the sequencer netlist converter, the model bench and its parameter script, the logic and flow runners, the step study, the crossings runner and the plots |
| `signoff/` | the three configurations, the locked limits and the pending list |
| `corners/` | the crossings configuration, which adds eight corners to the main one |
| `tests/` | script tests, their cases, and the planted faults |
| `doc/` | the datasheet, design review, design failures, decoder sizes, the layout, the step study, the crossings and the power-up runs |

`cells/array.sp`, `cells/abalone_file.sp` and the whole-circuit benches are
generated by `scripts/make_netlists.py` and `scripts/make_benches.py`, and
`make generated` checks that the committed copies match. The model bench's block
deck `benches/model_blocks.sp`, its reference `benches/model_reference.sp` and the
array's `benches/bitline_block.sp` come from the same script. `doc/decoder_sizes.txt` is written by
`scripts/logical_effort.py` (`make sizes`).
