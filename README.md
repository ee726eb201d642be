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

The table below is the last full sign-off run, on the schematic, before two changes. The timer is now a quarter-size replica of the latch with a trimmed capacitive imbalance, and the core is drawn. On the schematic the replica timer gives a trimmed gain of 31.76 at tt, 20.21 at ss_cold and 39.67 at ff_hot (untrimmed 29.24, 17.46 and 41.55), meets the 0 C and 70 C rows at tt (31.96 and 29.79), and the slow ramp's worst error is 1.7 LSB (`signoff sim` runs of `ra_gain`, `ra_temp` and `adc_ramp`, note on the replica timer). The drawn core passes DRC and LVS in `signoff/ra_core.toml`, but the converter's benches still simulate the schematic, because the extracted core does not raise `valid` after the hold at ss_cold (note on the drawn core against its schematic). The drawn core is shown in `doc/ra_core_layout.png` (written by `make layout`).

All figures in the table come from the schematic. Unless a row says otherwise they come from one sign-off run, `.ci/run` on a clean clone of this tree, at the corners of the specification (tt 1.2 V 27 C, ss_cold 1.08 V 0 C, ff_hot 1.32 V 70 C). The run leaves its full table in `build/signoff/pemtrix/spec/table.md`.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Residue gain, trimmed (code) | 32.23 (5) | 14.71 (0) | 78.88 (7) | 29.44 to 34.56 | `ra_gain` |
| Residue gain, untrimmed (code 4) | 33.18 | 8.88 | 80.69 | 26.24 to 37.76 (stretch) | `ra_gain` |
| Held residue, largest distance from its line | 0.89 LSB2 | 11.55 LSB2 | 9.21 LSB2 | 1 LSB2 (project row) | `ra_gain` |
| Held residue monotonic over plus and minus 0.75 LSB1 | yes | no | yes | yes (project row) | `ra_gain` |
| Largest trim step | 7.67% | 32.94% | 3.48% | 6% | `ra_gain` |
| Residue gain with the 27 C code, 0 / 70 C | 27.21 / 42.10 | 14.27 / 16.82 | 54.69 / 74.81 | 28.8 to 35.2 | `ra_temp` |
| Held residue in the converter against the block bench | 22.8% | | | 2% (project row) | `held_residue` |
| Latch threshold as amplifier less as comparator, 30 samples | -24.6 to +22.3 mV (mean minus and plus 3 sigma) | | | plus or minus 2 mV (project row) | `mode_offset` |
| Stage-2 comparator offset sigma, 30 seeds | 5.48 to 6.54 mV over the three corners, worst at ff_hot | | | 12 mV | `s2_comp` |
| Start-up: missed conversions, first good conversion | 0, 0 | 0, 0 | 0, none within 8 LSB | 0, 8 | `adc_startup` |
| DC inputs: distance from the fitted line, worst error (samples 1 to 3) | 3.73, 23.46; 1.77, 5.46; 4.12, 12.46 | 7.74, 34.14; 3.80, 10.42; 5.09, 16.14 | 7.33, 19.02; 11.63, 12.14; 14.86, 17.42 | 2 LSB, 8 LSB | `adc_dc` |
| DC inputs without mismatch: distance from the line, worst error | 1.28, 1.58 | | | (power run) | `adc_dc` |
| Power at 5 MS/s | 72.5 uW (logic 20.1 uW) | | | 100 uW | `adc_dc` |
| Ramp of 32 conversions, worst error | 1.11 LSB | | | 3 LSB | `adc_ramp` |
| Cycle, 20 ns acquisition, slowest trim, 0 / 70 C | | 103.9 / 112.3 ns | | 200 ns (100 ns stretch) | `adc_speed` |

Every whole-circuit run of this sign-off gave its figures. Each bench repeats a process that stops with "timestep too small" with other numerics and prints `retried_runs` and `stopped_runs`; 13 of about 190 processes needed one repeat or more, and none needed all six settings (the note on time-step failures on vref). The residue amplifier holds a straight law at tt only, because its timer does not follow the regeneration speed over the corners (the notes on the linear held law and on the corners). Its threshold as an amplifier differs from its threshold as a comparator by up to 18 mV between mismatch samples, which moves the held span and is behind most of the DC errors at tt (the note on the mode offset). Every row that is not met stands in `signoff/pending` with its figure and reason.

Other figures:

| Figure | Value | Run |
|---|---|---|
| Stage-1 top-plate droop at ff, 70 C, 1.08 V | -0.0034 mV (limit 0.2 mV, a project row) | `s1_dac_tran` in the sign-off run |
| Trim steps in order | smallest step 3.39%, 1.55% and 2.08% at tt, ss_cold and ff_hot (a project row) | `ra_gain` in the sign-off run |
| Sequencer | 229 cells, 1 flip-flop, 1274 MOS | `make rtl` |
| Logic bench, failures and unknown outputs | 0 and 0 (RTL and three SDF corners) | `logic_bench` in the sign-off run |
| Planted faults | both caught | the sign-off run |

## Sign-off

The project needs the `signoff` command, which is installed on the development and CI machines. `signoff run signoff/ra_core.toml` checks the drawn residue amplifier core (DRC with the kit's KLayout deck, LVS with netgen, extraction with Magic, and one row on the core alone), and `signoff run signoff/pemtrix.toml` judges the whole design against the specification's rows. Only a last line of SIGNOFF PASS is signed off. Every row, cell and fault that is not met or not built yet stands in `signoff/pending`, with its measured figure and reason, and `make test` prints that list.

## Use

Two commands do all the set-up on a fresh machine with the kit and the tools:

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer, writes its netlist, and converts a few DC inputs at tt, printing the codes |
| `make test` | Runs pytest, draws the core, then `signoff run` on `signoff/ra_core.toml` and `signoff/pemtrix.toml`, and prints `signoff/pending` |

Other targets are `make layout` (draws `ra_core` into `build/layout/ra_core.gds` and renders `doc/ra_core_layout.png`), `make tables` (gm/ID and gate-delay tables in `build/tables`), `make rtl`, `make logic_bench` and `make lock` (copies the locked rows). While designing, one bench runs at one corner with `signoff sim signoff/pemtrix.toml BENCH --corner tt`.

## Files

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, with the reasons for the sizes beside the devices |
| `rtl/` | The sequencer |
| `benches/` | Plain ngspice decks |
| `pemtrix/` | Command benches, measurements, trim search and table generator (Python) |
| `layout/` | The gdstk script that draws `ra_core` on the kit's device cells, and its helpers |
| `scripts/` | Synthesis and the netlist writer |
| `tests/` | pytest cases, the logic bench, and planted faults |
| `signoff/` | Configuration, the copy of the locked rows, and the pending list |
| `doc/` | Block interfaces, design review, design notes |

## Run times

The last sign-off run (`.ci/run` on a clean clone, eight cores) took 104 minutes of wall time, 94 of them in the sign-off's spec check and 9 in its planted faults. The machine's busy CPU time over the run was 12.4 hours, against the 3.5 CPU-hours that CI aims at, so such a run cannot finish within CI's 120 minutes on a machine of two cores. The whole-circuit conversions take nearly all of it. Each is a run of its own, and cost about 150 s of CPU on a lightly loaded machine in that run. The runs now integrate by the trapezoidal rule, which takes 16 to 22% fewer iterations (the note on the cost of a whole-circuit conversion); no full run has been made with it yet.

The CPU of each bench below is its share of the run's busy CPU time, split by the ngspice time that its logs report. That time counts wall time under load, so the split is an estimate.

| Bench | Runs in a sign-off | Conversions a run | CPU (hours, estimated) |
|---|---|---|---|
| `adc_dc` | 10 | 8 or 12 (four trim inputs at up to two codes, then the other four) | 7.9 |
| `adc_ramp` | 1 | 40 (eight trim conversions and 32 ramp conversions) | 2.3 |
| `adc_speed` | 2 | 3, in one process | 0.3 |
| `adc_startup` | 3 | 7, in one process | 0.5 |
| `held_residue` | 1 | 4 (two inputs, with and without 50 ps added after `done`), and 2 of the core alone | about 0.2 |
| `ra_gain` | 3, and 3 more for the planted fault | 48 of the core alone | 0.5, of which 0.2 for the fault |
| `ra_temp` | 3 | 50 of the core alone | 0.4 |
| `mode_offset` | 30 | 17 of the core alone (11 comparator decisions and 6 amplifications) | 0.4 |
| `s2_comp` | 90 | under 0.1 minutes each | about 0.1 (its logs give no ngspice time) |
| `logic_bench` | 1, and 1 more for the planted fault | about 1 minute | under 0.1 |
