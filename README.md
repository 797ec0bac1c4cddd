# abalone-file

abalone-file is a 16-word by 16-bit register file hard macro in SKY130, with one
write port and one read port. It runs at 100 MHz with a read access of at most
4.0 ns, and it powers down between uses. The array of 8T cells retains its data on
the always-on rail VDDAO, while the periphery sits on VDDP behind PMOS headers from
VDD. A small sequencer in SystemVerilog, synthesised to the kit's standard cells on
VDDAO, stages the headers and holds every wordline clamped until the periphery has
settled.

Everything here is first-cut schematic. The circuits are hand-written SPICE on
sky130A `nfet_01v8` and `pfet_01v8`, with junction areas on every device and
estimated wire loads. Nothing is drawn or extracted yet.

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
extracted, and the model is not built. Two runs made them.

- **CI run**: `.ci/run` on a clean clone of commit e92c51f, 8 cores, whose whole
  `signoff run signoff/abalone_file.toml` ended in `SIGNOFF OPEN`.
- **CPU run**: `signoff sim` of each bench alone at typical, ten benches side by
  side on 8 cores, timed with `/usr/bin/time`.

### Rows of the specification

| row | corners | worst figure | limit | run |
|---|---|---|---|---|
| function_typical | tt | 0 wrong bits | 0 | CI run |
| read_access | tt, slow, fast, sf, fs | 1.482 ns at slow | at most 4.0 ns | CI run |
| march | tt, slow, fast, sf, fs | 0 wrong bits | 0 | CI run |
| wake_up | tt, slow, fast, sf, fs | 21.14 ns at slow | at most 30 ns | CI run |
| powerdown_current | fast | 0.041 uA | at most 1.5 uA | CI run |
| write_margin | slow, 100 samples | 388.6 mV | at least 150 mV | CI run |
| hold_margin | fast at 1.62 V, 100 samples | 567.9 mV | at least 350 mV | CI run |
| active_power | tt | 0.752 mW | at most 0.8 mW | CI run |
| read_access_stretch | tt | 0.983 ns | at most 2.5 ns | CI run |
| march_150 | tt | 0 wrong bits | 0 | CI run |
| sequencer_sequence | tt, slow, fast | 0 wrong levels | 0 | CI run |
| cell_leakage | fast | 0.104 nA | at most 3.1 nA | CI run |

The rows model_agreement, logic_bench, logic_reset, flow_violations,
flow_slack_slow and flow_slack_fast have no bench yet, and the stretch row
sequencer_leakage is not measured. They stand in `signoff/pending` with the other
parts not built. The planted fault `bitcell_short_pullup` is caught by the
cell_leakage row with 3.73 nA at fast, in the whole `signoff run` of commit
26674a9, whose cells and cell_leakage deck are the same.

### Figures at each corner

| corner | read access (ns) | wake-up (ns) | VDDP at release (mV) | VDDP lowest while asleep (mV) | GUARD after its edge (ns) |
|---|---|---|---|---|---|
| tt | 0.983 | 20.64 | -4.8 | -16.6 | 0.87 |
| slow | 1.482 | 21.14 | -3.6 | -14.4 | 1.37 |
| fast | 0.753 | 20.41 | -7.6 | -19.9 | 0.66 |
| sf | 1.208 | 20.87 | -3.5 | -14.4 | 1.24 |
| fs | 1.260 | 20.93 | -6.0 | -15.7 | 1.01 |

All from the CI run. RD stays below 14 mV from GUARD's fall to the release at
every corner. VDDP sits up to 20 mV below VSS while the headers are off and the
bleeder is on. We have not traced the cause, and at that level no junction of the
periphery conducts noticeably.

The cell margin runs gave write margins from 388.6 to 625.0 mV at slow and hold
margins from 567.9 to 634.9 mV at fast and 1.62 V. In the powerdown run at fast,
VDD drew 0.009 uA and VDDAO 0.031 uA with VDDP at 0.16 V. The sequencer drew 1.3,
0.7 and 4.0 nA asleep at tt, slow and fast.

### Run time

| bench | simulated time (ns) | CPU at tt (s) | corners in CI |
|---|---|---|---|
| smoke | 145 | 260 | tt |
| march | 1,115 | 1,610 | tt, slow, fast, sf, fs |
| march150 | 745 | 1,575 | tt |
| read_access | 165 | 263 | tt, slow, fast, sf, fs |
| wakeup | 305 | 417 | tt, slow, fast, sf, fs |
| powerdown | 205 | 121 | fast |
| power | 425 | 687 | tt |
| cell_margin | 3,600 a sample, one cell | 291 for 100 samples | slow and fast, 100 samples each |
| sequencer_block | 415, sequencer alone | 165 | tt, slow, fast |
| cell_leakage | 200, one cell | 2 | fast |

The CI run took 45 minutes on 8 cores and 252 core-minutes of CPU. The five march
runs alone took about 30 minutes each side by side, and on two cores the whole run
would take about two hours, at CI's limit. This is over the 30 minutes that CI aims
at, and the march at five corners is the place to save next.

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
with ngspice 45, Yosys with the sky130 standard cells, make and Python 3 with pip.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The two
commands below do all other set-up on a fresh machine.

```
make smoke    # builds the sequencer, writes four words and reads them back at typical
make test     # installs the Python packages and runs the script tests
```

`make smoke` prints the row `function_typical` with the count of wrong bits.
`.ci/run` is what CI runs. It builds from source, runs `make test`, then
`signoff run signoff/abalone_file.toml` whole, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, the array, both decoders and the top level |
| `rtl/`, `synth/` | the sequencer and its Yosys script |
| `benches/` | ngspice decks, one a figure family |
| `scripts/` | netlist and bench generators, the logical-effort fit, the sequencer netlist converter |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | script tests, their cases, and the planted faults |
| `doc/` | design review, design failures, decoder sizes |

`cells/array.sp`, `cells/abalone_file.sp` and the whole-circuit benches are
generated by `scripts/make_netlists.py` and `scripts/make_benches.py`, and
`make generated` checks that the committed copies match. `doc/decoder_sizes.txt`
is written by `scripts/logical_effort.py` (`make sizes`).
