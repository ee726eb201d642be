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

All figures come from the schematic (no block is drawn yet) and name the run that made them. The full table of the last sign-off run is in `build/signoff/pemtrix/spec/table.md` after `make test`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Residue gain, trimmed, tt / ss_cold / ff_hot | 35.18 / 34.78 / 33.82 | 29.44 to 34.56 | `ra_gain` |
| Residue gain, untrimmed, tt at 1.08 / 1.2 / 1.32 V | 26.98 / 31.30 / 33.32 | goal | `ra_gain` |
| Residue gain with the 27 C code, tt, 0 / 27 / 70 C | 33.95 / 32.44 / 30.98 | 28.8 to 35.2 | `ra_temp` |
| Trim step, largest, tt / ss_cold / ff_hot | 5.31% / 7.81% / 11.73% | 6% | `ra_gain` |
| Stage-2 comparator offset sigma, 30 seeds, tt / ss_cold / ff_hot | 5.92 / 5.48 / 6.54 mV | 12 mV | `s2_comp` |
| Stage-1 top-plate droop, ff, 70 C, 1.08 V | 0.003 mV | 0.2 mV | `s1_dac_tran` |
| Codes for -0.6 / +0.0123 / +0.45 V, tt, trim code 4 | 170 / 517 / 773 (ideal 170.2 / 518.5 / 767.5) | | `adc_demo` |
| Power at tt, 5 MS/s: analog / sequencer / reference | 35.4 / 41.3 / 2.7 uW | 100 uW in all | one conversion period of a plain whole-converter deck at tt (first sequencer netlist) |
| Sequencer | 175 cells, 23 flip-flops, 1686 MOS | | `make rtl` |
| Logic bench, failures / unknown outputs | 0 / 0 | 0 / 0 | `logic_bench` |
| CPU time of one conversion, tt, one thread | about 170 s | 30 s planned | `adc_demo` |

The whole-circuit rows (linearity, worst error, ramp, conversion time, power and start-up) are judged in every sign-off run, and `signoff/pending` lists every row that is not met with its figure.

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

CPU time of the benches on one ngspice thread. The whole-circuit figures are estimates from 170 s a conversion (three conversions of `adc_demo` at tt); the others come from runs of each bench at tt on the development machine (schematic).

| Bench | Runs in a sign-off | Minutes a run |
|---|---|---|
| `adc_dc` | 10 | about 40 (14 conversions, the eight DC inputs in two processes) |
| `adc_ramp` | 1 | about 110 (38 conversions, the ramp in four processes) |
| `adc_speed` | 2 | about 9 |
| `adc_startup` | 3 | about 17 |
| `ra_gain` | 3, and 3 more for the planted fault | about 2.5 |
| `ra_temp` | 3 | about 2 |
| `s2_comp` | 90 | under 0.1 |
| `logic_bench` | 1, and 1 more for the planted fault | about 1 |

A whole sign-off run takes over an hour on eight cores, against the 30 minutes that CI aims at (doc/notes/whole-circuit-cost.md).
