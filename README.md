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
wire loads. The output latches open from a replica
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

Every figure below comes from the schematic netlists. Nothing is drawn or
extracted, and the model is not built. The **CI run** made them: `.ci/run` on a
clean clone of commit dfac7b3 with an empty HOME, on 8 cores, whose whole
`signoff run signoff/abalone_file.toml` ended in `SIGNOFF OPEN`. Every
whole-circuit bench runs with trapezoidal integration and a 100 ps largest step,
and checks all 256 cells' final states against the contents that its sequence
implies. All 19 whole-circuit runs ended with no cell in a wrong state.

### Rows of the specification

| row | corners | worst figure | limit | run |
|---|---|---|---|---|
| function_typical | tt | 0 wrong bits | 0 | CI run |
| read_access | tt, slow, fast, sf, fs | 1.973 ns at slow | at most 4.0 ns | CI run |
| march | tt, slow, fast, sf, fs | 0 wrong bits | 0 | CI run |
| wake_up | tt, slow, fast, sf, fs | 21.50 ns at slow | at most 30 ns | CI run |
| powerdown_current | fast | 0.048 uA | at most 1.5 uA | CI run |
| write_margin | slow, 100 samples | 388.6 mV | at least 150 mV | CI run |
| hold_margin | fast at 1.62 V, 100 samples | 567.9 mV | at least 350 mV | CI run |
| active_power | tt | 0.761 mW | at most 0.8 mW | CI run |
| read_access_stretch | tt | 1.303 ns | at most 2.5 ns | CI run |
| march_150 | tt | 0 wrong bits | 0 | CI run |
| sequencer_sequence | tt, slow, fast | 0 wrong levels | 0 | CI run |
| cell_leakage | fast | 0.104 nA | at most 3.1 nA | CI run |
| replica_margin | tt, 30 samples | 163.3 ps | at least 10 ps | CI run |
| unselected_read_wordline | tt, 30 samples | 1.38 mV | at most 200 mV | CI run |

The rows model_agreement, logic_bench, logic_reset, flow_violations,
flow_slack_slow and flow_slack_fast have no bench yet, and the stretch row
sequencer_leakage is not measured. They stand in `signoff/pending` with the other
parts not built. The planted fault `bitcell_short_pullup` is caught by the
cell_leakage row in the CI run.

Active power is the worse of two cases of 20 cycles each. Random reads and writes
drew 0.699 mW, and reads of all-ones words with writes alternating 0x0000 and
0xFFFF drew 0.761 mW, which leaves 39 uW under the limit. The phase clocks and the
read decoder draw about 100 uA each of the 420 uA in that case.

### Figures at each corner

| corner | read access (ns) | wake-up (ns) | VDDP at release (mV) | VDDP lowest while asleep (mV) | GUARD after its edge (ns) | RD highest from release to first read (mV) |
|---|---|---|---|---|---|---|
| tt | 1.303 | 20.87 | -10.7 | -18.3 | 0.84 | 2.8 |
| slow | 1.973 | 21.50 | -8.3 | -15.1 | 1.38 | 3.8 |
| fast | 0.994 | 20.60 | -12.9 | -20.9 | 0.65 | 3.5 |
| sf | 1.634 | 21.17 | -8.0 | -15.0 | 1.24 | 3.5 |
| fs | 1.675 | 21.21 | -10.1 | -16.5 | 1.01 | 3.4 |

All from the CI run. RD stays below 4 mV from GUARD's fall to the release and from
the release to the first read at every corner. VDDP sits up to 21 mV below VSS
while the headers are off and the bleeder is on. We have not traced the cause, and
at that level no junction of the periphery conducts noticeably.

In the powerdown run at fast, with every address and data pin held high, VDD drew
0.010 uA, VDDAO 0.032 uA and the pins about 0.006 uA, with VDDP at 0.19 V. A mixed
pin pattern gave 0.036 uA in all. The cell margin runs gave write margins from
388.6 to 625.0 mV at slow and hold margins from 567.9 to 634.9 mV at fast and
1.62 V.

### Recorded runs

These run outside CI, and their notes name their runs.

- `make step_study` compares transient settings against a 20 ps largest step
  (`doc/step_study.rst`). On commit 302c489, trapezoidal integration with 100 ps
  read 0.93 to 1.97% slow at the five corners and kept every cell.
- `make crossings` runs each block's shortest bench at six crossings of the supply,
  temperature and parasitic ranges (`doc/corners.rst`). On commit 37668f6 all 42
  runs met their rows.
- `make powerup` ramps the rails in either order at slow and fast
  (`doc/powerup.rst`). On commit 37668f6 no cell changed state and READY rose with
  VDDP above 95% of VDD in all four runs, but with VDD first at fast the read
  wordlines reached 0.204 V while VDDAO was still at 0 V, over the 0.2 V that the
  run allows. That miss is listed in `signoff/pending`.
- `make layout_plot` draws `doc/rdecoder_layout.png` from the GDS
  (`doc/layout.rst`).

### Run time

The CI run took 29.0 minutes on 8 cores and 141 core-minutes (8,342 s user and
113 s system time of `/usr/bin/time`). It ran six ngspice runs at once, picked
from the 23.5 GB of memory available, and one whole-circuit run peaked at 2.98 GB.
At 141 core-minutes, two cores would need a little over 70 minutes, inside CI's
two hours. We have not run it on two cores. A second clean run, of commit 7e9ae1d, gave the same
figures to every printed digit in 28.1 minutes and 137 core-minutes, with the same
peak of 2.98 GB.

| bench | simulated time (ns) | wall time of one run in the CI run (s) | corners in CI |
|---|---|---|---|
| march | 765 | 768 to 846 | tt, slow, fast, sf, fs |
| march150 | 512 | 680 | tt |
| power | 545 | 575 | tt |
| wakeup | 225 | 212 to 253 | tt, slow, fast, sf, fs |
| powerdown | 305 | 194 | fast |
| read_access | 165 | 168 to 185 | tt, slow, fast, sf, fs |
| smoke | 145 | 162 | tt |
| sequencer_block | 415, sequencer alone | 48 to 54 | tt, slow, fast |

`signoff run` starts the benches in the order of the specification's rows, so the
stretch row's march150 and the power bench start last, about 17 minutes in, and
set the end of the run.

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
with ngspice 45, Magic, netgen, KLayout, Yosys with the sky130 standard cells, make
and Python 3 with pip. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. The two commands below do all other set-up on a fresh machine.

```
make smoke    # builds the sequencer, writes four words and reads them back at typical
make test     # installs the Python packages and runs the script tests
```

`make layout` draws the read decoder into `build/gds/rdecoder.gds`, and every
simulation target draws it first. `make powerup`, `make crossings` and
`make step_study` make the recorded runs. Each
whole-circuit run holds about 3 GB, so give `make crossings` a `JOBS=N` to suit the
machine.

`make smoke` prints the row `function_typical` with the count of wrong bits.
`.ci/run` is what CI runs. It builds from source, draws the read decoder, runs
`make test`, then `signoff run` whole on `signoff/abalone_file.toml` and on
`signoff/read_decoder.toml`, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, the array, both decoders and the top level |
| `layout/` | the gdstk script that draws the read decoder |
| `rtl/`, `synth/` | the sequencer and its Yosys script |
| `benches/` | ngspice decks, one a figure family |
| `scripts/` | netlist and bench generators, the logical-effort fit, the sequencer netlist converter, the step study, the crossings runner and the layout plot |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `corners/` | the crossings configuration, which adds six corners to the main one |
| `tests/` | script tests, their cases, and the planted faults |
| `doc/` | design review, design failures, decoder sizes, the decoder layout, the step study, the crossings and the power-up runs |

`cells/array.sp`, `cells/abalone_file.sp` and the whole-circuit benches are
generated by `scripts/make_netlists.py` and `scripts/make_benches.py`, and
`make generated` checks that the committed copies match. `doc/decoder_sizes.txt`
is written by `scripts/logical_effort.py` (`make sizes`).
