# abalone-file

abalone-file is a 16-word by 16-bit register file hard macro in SKY130, with one
write port and one read port. It runs at 100 MHz with a read access of at most
4.0 ns, and it powers down between uses. The array of 8T cells retains its data on
the always-on rail VDDAO, while the periphery sits on VDDP behind PMOS headers from
VDD. A small sequencer in SystemVerilog, synthesised to the kit's standard cells on
VDDAO, stages the headers and holds every wordline clamped until the periphery has
settled.

The circuits are hand-written SPICE on sky130A `nfet_01v8` and `pfet_01v8`, with
junction areas on every device. The read decoder is drawn with a gdstk script
(`layout/rdecoder.py`), checked in Magic, KLayout and netgen, and every bench
simulates its extracted netlist. The rest of the macro is schematic, with estimated
wire loads. A real-number SystemVerilog model (`model/abalone_file.sv`) takes its
stage delays, energies and leakage from block runs at each corner, self-checking
Icarus benches run it around the sequencer RTL, and the sequencer goes through the
kit's stock OpenROAD flow. `doc/datasheet.rst` is the datasheet. The output latches open from a replica
read column, so RD changes only when the read data does, and every input pin lands
on the gate of a VDDP inverter, so a pin held high cannot feed a collapsed
periphery.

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

The whole-circuit figures below simulate the read decoder's extracted netlist, with
the capacitance of its drawn wires, and the rest of the macro as schematic with
estimated wire loads. signoff's own table calls these rows "met on the schematic",
since most of the macro is, but each run's `cells.spice` holds `rdecoder` as Magic
extracted it. The cell rows use the bitcell's schematic, and the sequencer row the
kit's cell SPICE. The model's row compares the real-number model with a transistor
read of the whole circuit at the same corner, the logic rows run the model and the
sequencer RTL in Icarus, and the flow rows come from the routed sequencer.

The **CI run** made them: `.ci/run` on a clean clone of commit 49c8d38 with an empty
HOME, on 8 cores. Its `signoff run signoff/abalone_file.toml` and its
`signoff run signoff/read_decoder.toml` both ended in `SIGNOFF PASS`.
Every whole-circuit bench runs with trapezoidal integration and a 100 ps largest
step, and checks all 256 cells' final states against the contents that its sequence
implies. All 24 whole-circuit runs, the model's five transistor reads among them,
ended with no cell in a wrong state. `doc/datasheet.rst` lists every row at every
corner with its margin.

### Rows of the specification

| row | corners | worst figure | limit | netlist | status |
|---|---|---|---|---|---|
| function_typical | tt | 0 wrong bits | 0 | extracted decoder | met |
| read_access | tt, slow, fast, sf, fs | 2.153 ns at slow | at most 4.0 ns | extracted decoder | met |
| march | tt, slow, fast, sf, fs | 0 wrong bits | 0 | extracted decoder | met |
| wake_up | tt, slow, fast, sf, fs | 21.69 ns at slow | at most 30 ns | extracted decoder | met |
| powerdown_current | fast | 0.046 uA | at most 1.5 uA | extracted decoder | met |
| write_margin | slow, 100 samples | 388.6 mV | at least 150 mV | schematic cell | met |
| hold_margin | fast at 1.62 V, 100 samples | 568.0 mV | at least 350 mV | schematic cell | met |
| active_power | tt | 0.783 mW | at most 0.8 mW | extracted decoder | met |
| read_access_stretch | tt | 1.426 ns | at most 2.5 ns | extracted decoder | met |
| march_150 | tt | 0 wrong bits | 0 | extracted decoder | met |
| read_wordline_delay | tt, slow, fast | 0.714 ns at slow | at most 0.8 ns | extracted decoder | met |
| sequencer_sequence | tt, slow, fast | 0 wrong levels | 0 | kit cells | met |
| cell_leakage | fast | 0.104 nA | at most 3.1 nA | schematic cell | met |
| replica_margin | tt, 30 samples | 185.6 ps | at least 10 ps | extracted decoder | met |
| unselected_read_wordline | tt, 30 samples | 1.90 mV | at most 200 mV | extracted decoder | met |
| model_agreement | tt, slow, fast, sf, fs | 4.38% at sf | at most 15% | model against extracted decoder | met |
| logic_bench | none | 0 failures | 0 | model and sequencer RTL | met |
| logic_reset | none | 0 unknowns | 0 | model and sequencer RTL | met |
| flow_violations | none | 0 | 0 | routed sequencer | met |
| flow_slack_slow | slow Liberty | 0.2247 ns | at least 0 | routed sequencer | met |
| flow_slack_fast | fast Liberty | 0.1082 ns | at least 0 | routed sequencer | met |
| sequencer_leakage | fast Liberty | 374.44 nW | reported only | routed sequencer | stretch |

read_wordline_delay belongs to `signoff/read_decoder.toml`, which also found no DRC
error in Magic or KLayout and an LVS match in netgen, and gave 0.494 ns at tt and
0.392 ns at fast (`doc/layout.rst`). The planted faults are all caught.

| fault | slip | caught by |
|---|---|---|
| bitcell_short_pullup | one bitcell pull-up at minimum length | cell_leakage, 3.73 nA |
| header_bank_narrow | strong header bank 16 um wide for 160 um | model_agreement, 15.7 to 23.4% |
| sequencer_clamp_early | clamps and GUARD released at the edge that turns the strong headers on | logic_bench, 16 failures |
| row_stack_narrow | drawn row NAND stack 1.46 um for 1.64 um | LVS of rdecoder |

Active power holds with 17 uW to spare. Random reads and writes drew 0.739 mW and
reads of all-ones words with writes alternating 0x0000 and 0xFFFF 0.783 mW at tt.
The drawn decoder's wires had taken the second case over the limit, and three
attempts on the decoder alone left it at 0.863 mW. The fourth
(`doc/failures.rst`) stopped the write drivers fighting their own pull-ups, skewed
the read decoder's line buffers and drivers and thinned its row gate pull-ups, left
the write decoder one replica line and moved the read precharge after the read
wordline's fall. Two of those were faults found on the way, a crowbar in every
flipping write column and bitline precharge into open read stacks.

### Figures at each corner

| corner | read access (ns) | model read access (ns) | wake-up (ns) | VDDP at release (mV) | VDDP lowest while asleep (mV) | GUARD after its edge (ns) | RD highest from release to first read (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.426 | 1.382 | 21.00 | -9.2 | -15.5 | 0.84 | 2.8 |
| slow | 2.153 | 2.088 | 21.69 | -7.2 | -12.9 | 1.40 | 3.3 |
| fast | 1.105 | 1.058 | 20.68 | -11.0 | -17.7 | 0.65 | 3.3 |
| sf | 1.810 | 1.732 | 21.35 | -7.1 | -12.9 | 1.24 | 2.6 |
| fs | 1.811 | 1.762 | 21.36 | -8.5 | -13.9 | 1.01 | 4.0 |

All from the CI run. The model's transistor reference, a shorter read of the same
words, gave 1.424, 2.148, 1.084, 1.811 and 1.803 ns. RD stays below 5 mV from GUARD's fall to the release and from
the release to the first read at every corner. VDDP sits up to 18 mV below VSS
while the headers are off and the bleeder is on. We have not traced the cause, and
at that level no junction of the periphery conducts noticeably.

In the powerdown run at fast, with every address and data pin held high, VDD drew
0.009 uA, VDDAO 0.032 uA and the pins about 0.005 uA, with VDDP at 0.17 V. A mixed
pin pattern gave 0.036 uA in all. The cell margin runs gave write margins from
388.6 to 625.0 mV at slow and hold margins from 568.0 to 634.9 mV at fast and
1.62 V.

### Recorded runs

These run outside CI, and their notes name their runs.

- `make step_study` compares transient settings against a 20 ps largest step
  (`doc/step_study.rst`). On commit 302c489, trapezoidal integration with 100 ps
  read 0.93 to 1.97% slow at the five corners and kept every cell.
- `make crossings` runs each block's shortest bench at six crossings of the supply,
  temperature and parasitic ranges (`doc/corners.rst`). On commit 49c8d38 all 42
  runs met their rows.
- `make powerup` ramps the rails in either order at slow and fast
  (`doc/powerup.rst`). On commit 49c8d38 no cell changed state and READY rose with
  VDDP above 95% of VDD in all four runs, but with VDD first at fast the read
  wordlines reached 0.213 V while VDDAO was still at 0 V, over the 0.2 V that the
  run allows. That miss is listed in `signoff/pending`.
- `make layout_plot` draws `doc/rdecoder_layout.png` from the GDS
  (`doc/layout.rst`).
- `make datasheet_waves` runs the model's reference read and the wake-up bench at tt
  with their waveforms written out, and the reset-in-flight bench. On commit
  49c8d38 all three ended with no failure, and `make datasheet_plots` drew the
  datasheet's curves from them and from the CI run's `values.csv`.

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

The CI run of commit 49c8d38 took 29.2 minutes on 8 cores and 144 core-minutes
(8,478 s user and 154 s system time of `/usr/bin/time`), with nothing else running,
and one whole-circuit run peaked at 2,940 MiB (3.01 GB). `.ci/run` picked seven runs
at once for the whole-circuit configuration from the 23.5 GB available and ran the
read decoder's configuration on the eighth core beside it. The whole-circuit
configuration's rows took 24.1 minutes and its three planted faults 5.1 minutes
after them, most of that in the model bench's five corners again under
`header_bank_narrow`.

The CI run of commit 9b2c293, whose circuits and benches are those of 49c8d38, gave
the same verdicts and every figure to the last printed digit. It took 30.4 minutes
and 150 core-minutes (8,836 s user and 154 s system), with the rows at 25.2 minutes
and the faults at 5.2. One run again peaked at 3.01 GB, and the machine came down to
2.6 GB available at the fullest. The runs of 427a0c5 and bc8db97, with the same
settings, took 29.3 and 29.8 minutes. CI sits at the 30-minute aim, over it by
26 seconds in the last run, and `signoff/pending` lists that. At 150 core-minutes
two cores would need about 75 minutes, inside CI's two hours. We have not run it on
two cores.

| bench | simulated time (ns) | wall time of one run in the CI run of 49c8d38 (s) | corners in CI |
|---|---|---|---|
| march | 765 | 664 to 735 | tt, slow, fast, sf, fs |
| march150 | 512 | 563 | tt |
| power | 545 | 480 | tt |
| wakeup | 225 | 182 to 198 | tt, slow, fast, sf, fs |
| read_access | 165 | 152 to 165 | tt, slow, fast, sf, fs |
| powerdown | 305 | 158 | fast |
| smoke | 145 | 130 | tt |
| model | 75 of blocks, 85 of the whole circuit | 105 to 111 | tt, slow, fast, sf, fs |
| flow | the stock flow | 53 | none |
| sequencer_block | 415, sequencer alone | 39 to 40 | tt, slow, fast |

`signoff run` starts the benches in the order of the specification's rows, so the
stretch row's march150 starts 14.6 minutes in and sets the end of the rows.

## Ports

| port | direction | rail | function |
|---|---|---|---|
| CLK | in | VDDP, VDDAO | clock, every input is sampled at its rising edge |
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

`make layout` draws the read decoder into `build/gds/rdecoder.gds`, and every
simulation target draws it first. `make flow` runs the sequencer's stock flow into
`build/flow`. `make powerup`, `make crossings`, `make step_study` and
`make datasheet_waves` make the recorded runs, and `make datasheet_plots` draws the
datasheet's curves from a sign-off run's `values.csv` and the waveform runs. Each
whole-circuit run holds about 3 GB, so give `make crossings` a `JOBS=N` to suit the
machine.

`make smoke` prints the row `function_typical` with the count of wrong bits.
`.ci/run` is what CI runs. It builds from source, draws the read decoder, runs
`make test`, then `signoff run` whole on `signoff/abalone_file.toml` and, beside it
on one core, on `signoff/read_decoder.toml`, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, the array, both decoders and the top level |
| `layout/` | the gdstk script that draws the read decoder |
| `rtl/`, `synth/` | the sequencer and its Yosys script |
| `model/` | the real-number model |
| `flow/` | the stock OpenROAD flow's settings and script for the sequencer |
| `benches/` | ngspice decks, one a figure family, and the Icarus benches |
| `scripts/` | netlist and bench generators, the logical-effort fit, the sequencer netlist converter, the model bench and its parameter script, the logic and flow runners, the step study, the crossings runner and the plots |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `corners/` | the crossings configuration, which adds six corners to the main one |
| `tests/` | script tests, their cases, and the planted faults |
| `doc/` | the datasheet, design review, design failures, decoder sizes, the decoder layout, the step study, the crossings and the power-up runs |

`cells/array.sp`, `cells/abalone_file.sp` and the whole-circuit benches are
generated by `scripts/make_netlists.py` and `scripts/make_benches.py`, and
`make generated` checks that the committed copies match. The model bench's block
deck `benches/model_blocks.sp` and its reference `benches/model_reference.sp` come
from the same script. `doc/decoder_sizes.txt` is written by
`scripts/logical_effort.py` (`make sizes`).
