# Pemtrix

Pemtrix is a 10-bit, 5 MS/s two-stage pipelined SAR ADC on IHP SG13G2 at 1.2 V, for the receive channel of a wearable ultrasound patch. A 6-bit first stage with one redundant step hands its residue to a strong-arm latch, which amplifies it by 32 and is stopped there by a trimmed PMOS dynamic timer. The same latch makes every stage-1 decision, so stage 1's thresholds and the amplified residue share one offset. A 6-bit second stage resolves the held residue in two 3-bit cycles with two small DACs, two comparators and an interpolating comparator. An asynchronous SystemVerilog sequencer, run as its sg13g2_stdcell netlist, drives both stages and forms the corrected code.

```
VINP/VINN --> [s1_dac] --top plates--> [ra_core: ra_latch, ra_bias, ra_timer, s2_sample, ra_decision]
                 ^                          |  dec, valid, done           |  held residue x32
                 |  ctl_p, ctl_m            v                             v
            [sequencer, stdcell netlist] <--+------- [s2_dac A, B] --> [s2_comp A, B, s2_interp]
                 |       ^  clk_ra, clk_s2 from [async_clock]
                 v
            DOUT[9:0], DRDY
```

Every device is an sg13_lv MOS or a cap_cmim. The blocks, their ports and the handshakes between them are in `doc/blocks.md`.

## Results

All figures come from the schematic (no block is drawn yet). Unless a row says otherwise they come from one sign-off run, `make test` on a clean clone of this tree, at the corners of the specification (tt 1.2 V 27 C, ss_cold 1.08 V 0 C, ff_hot 1.32 V 70 C). The run leaves its full table in `build/signoff/pemtrix/spec/table.md`.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Residue gain, trimmed | 35.21 | 34.76 | 34.02 | 29.44 to 34.56 | `ra_gain` |
| Residue gain, untrimmed (code 4) | 31.38 | 28.23 | 21.83 | goal | `ra_gain` |
| Held residue, largest distance from its line | 5.40 LSB2 | 7.56 LSB2 | 3.97 LSB2 | 1 LSB2 (plan) | `ra_gain` |
| Largest trim step | 5.31% | 7.81% | 11.55% | 6% | `ra_gain` |
| Residue gain with the 27 C code, 0 / 70 C | 33.97 / 31.02 | 33.27 / 32.14 | 35.29 / 27.64 | 28.8 to 35.2 | `ra_temp` |
| Stage-2 comparator offset sigma, 30 seeds | 5.91 mV | 5.48 mV | 6.54 mV | 12 mV | `s2_comp` |
| Start-up: missed drdy, first good conversion | 0, 0 | 0, 0 | 0, 0 | 0, 8 | `adc_startup` |
| DC inputs: distance from the fitted line, worst error | 10.31, 15.14 (sample 1); 7.36, 12.42 (sample 3) | no figure | 6.19, 9.42 (sample 2) | 2 LSB, 8 LSB | `adc_dc` |
| Power at 5 MS/s | 73.8 uW (sequencer 33.3, rest 37.9, reference 2.7) | | | 100 uW | `adc_dc` |
| Ramp, worst error | 5.3 LSB over the 26 of 32 conversions that gave codes | | | 3 LSB | `adc_ramp` |
| Cycle, 20 ns acquisition, slowest trim, 0 / 70 C | | 98.7 ns / no figure | | 200 ns | `adc_speed` |

Other figures:

| Figure | Value | Run |
|---|---|---|
| Stage-1 top-plate droop at ff, 70 C, 1.08 V | 0.003 mV (limit 0.2 mV, a project row) | `s1_dac_tran` in the sign-off run |
| Untrimmed residue gain at tt, 1.08 / 1.2 / 1.32 V | 26.98 / 31.30 / 33.32 | `signoff sim signoff/pemtrix.toml ra_gain --corner tt --at vdd=1.08,1.32` |
| Sequencer | 175 cells, 23 flip-flops, 1686 MOS | `make rtl` |
| Logic bench, failures and unknown outputs | 0 and 0 (RTL and three SDF corners) | `logic_bench` in the sign-off run |
| CPU time of one conversion at tt, one thread | about 170 s (30 s planned) | `signoff sim signoff/pemtrix.toml adc_demo --corner tt` |

"No figure" marks a run in which ngspice stopped with "timestep too small" (doc/notes/vref-decap-convergence.md); about a third of the whole-circuit runs stop this way, and the missing samples and ramp conversions above are those runs. The whole-circuit codes are far off because the stage-2 result stays the same from one conversion to the next (doc/notes/adc-stage2-stuck.md). Every row that is not met stands in `signoff/pending` with its figure and reason.

## Sign-off

The project needs the `signoff` command, which is installed on the development and CI machines. `signoff run signoff/pemtrix.toml` judges the design against the specification's rows, and only a last line of SIGNOFF PASS is signed off. Every row, cell and fault that is not met or not built yet stands in `signoff/pending`, with its measured figure and reason, and `make test` prints that list.

## Use

Two commands do all the set-up on a fresh machine with the kit and the tools:

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer, writes its netlist, and converts a few DC inputs at tt, printing the codes |
| `make test` | Runs pytest, then `signoff run signoff/pemtrix.toml`, and prints `signoff/pending` |

Other targets are `make tables` (gm/ID and gate-delay tables in `build/tables`), `make rtl`, `make logic_bench` and `make lock` (copies the locked rows). While designing, one bench runs at one corner with `signoff sim signoff/pemtrix.toml BENCH --corner tt`.

## Files

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, with the reasons for the sizes beside the devices |
| `rtl/` | The sequencer |
| `benches/` | Plain ngspice decks |
| `pemtrix/` | Command benches, measurements, trim search and table generator (Python) |
| `scripts/` | Synthesis and the netlist writer |
| `tests/` | pytest cases, the logic bench, and planted faults |
| `signoff/` | Configuration, the copy of the locked rows, and the pending list |
| `doc/` | Block interfaces, design review, design notes |

## Run times

Wall time of each bench run in the sign-off run on eight cores (schematic, one ngspice thread a run). The whole-circuit runs shared the cores, so their times are longer than on an idle machine.

| Bench | Runs in a sign-off | Minutes a run |
|---|---|---|
| `adc_dc` | 10 | 24 to 40 (14 conversions, the eight DC inputs in two processes) |
| `adc_ramp` | 1 | about 60 (38 conversions, the ramp in four processes) |
| `adc_speed` | 2 | about 10 |
| `adc_startup` | 3 | about 15 |
| `ra_gain` | 3, and 3 more for the planted fault | about 2.5 |
| `ra_temp` | 3 | about 2 |
| `s2_comp` | 90 | under 0.1 |
| `logic_bench` | 1, and 1 more for the planted fault | about 1 |

The whole sign-off run took 69 minutes, against the 30 minutes that CI aims at. One conversion of the whole circuit costs about 170 s of CPU at tt (doc/notes/whole-circuit-cost.md).
