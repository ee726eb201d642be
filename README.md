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

All figures come from the schematic (no block is drawn yet). Unless a row says otherwise they come from one sign-off run, `.ci/run` on a clean clone of this tree, at the corners of the specification (tt 1.2 V 27 C, ss_cold 1.08 V 0 C, ff_hot 1.32 V 70 C). The run leaves its full table in `build/signoff/pemtrix/spec/table.md`.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Residue gain, trimmed (code) | 32.27 (7) | 21.18 (0) | 91.48 (7) | 29.44 to 34.56 | `ra_gain` |
| Residue gain, untrimmed (code 4) | 36.06 | 7.34 | 90.34 | 26.24 to 37.76 (stretch) | `ra_gain` |
| Held residue, largest distance from its line | 0.93 LSB2 | 8.27 LSB2 | 14.68 LSB2 | 1 LSB2 (project row) | `ra_gain` |
| Held residue monotonic over plus and minus 0.75 LSB1 | yes | no | yes | yes (project row) | `ra_gain` |
| Largest trim step | 4.29% | 63.85% | 1.94% | 6% | `ra_gain` |
| Residue gain with the 27 C code, 0 / 70 C | 25.67 / 43.08 | 21.70 / 18.67 | 61.89 / 82.38 | 28.8 to 35.2 | `ra_temp` |
| Stage-2 comparator offset sigma, 30 seeds | 5.48 to 6.54 mV over the three corners, worst at ff_hot | | | 12 mV | `s2_comp` |
| Start-up: missed conversions, first good conversion | 0, 0 | 0, 0 | no figure | 0, 8 | `adc_startup` |
| DC inputs: distance from the fitted line, worst error (samples 1 to 3) | no figure; 2.58, 8.46; 3.88, 15.42 | 8.93, 34.14; 5.64, 10.42; no figure | 7.97, 23.02; no figure; 14.86, 17.42 | 2 LSB, 8 LSB | `adc_dc` |
| Power at 5 MS/s | 83.7 uW | | | 100 uW | `adc_dc` |
| Ramp of 32 conversions, worst error | 2.27 LSB | | | 3 LSB | `adc_ramp` |
| Cycle, 20 ns acquisition, slowest trim, 0 / 70 C | | 103.4 / 111.6 ns | | 200 ns (100 ns stretch) | `adc_speed` |

"No figure" marks a run that gave no value. At tt sample 1 the stage-2 part of the code did not move with the input, so the trim fit found no gain. The other three stopped with "timestep too small" in all three tries (the note on time-step failures on vref). Every whole-circuit bench repeats a stopped process with other numerics and prints `retried_runs`; the ramp needed 6 repeats and the DC runs 1 to 6 each. The residue amplifier holds a straight law at tt only, because its timer does not follow the regeneration speed over the corners (the notes on the linear held law and on the corners). Inside the converter its gain at one code is about 20% above the block bench's (the note on the residue gain inside the converter). Every row that is not met stands in `signoff/pending` with its figure and reason.

Other figures:

| Figure | Value | Run |
|---|---|---|
| Stage-1 top-plate droop at ff, 70 C, 1.08 V | -0.0034 mV (limit 0.2 mV, a project row) | `s1_dac_tran` in the sign-off run |
| Trim steps in order | smallest step 3.65%, 1.52% and 0.20% at tt, ss_cold and ff_hot (a project row) | `ra_gain` in the sign-off run |
| Sequencer | 229 cells, 1 flip-flop, 1274 MOS | `make rtl` |
| Logic bench, failures and unknown outputs | 0 and 0 (RTL and three SDF corners) | `logic_bench` in the sign-off run |
| Planted faults | both caught | the sign-off run |
| Latch threshold as amplifier less as comparator, 30 samples at tt | sigma 17.7 mV, mean plus and minus 3 sigma -55.7 to +50.5 mV (2 mV at 3 sigma, a project row) | `signoff sim -j 3 signoff/pemtrix.toml mode_offset --corner tt --samples 30` |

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

The last sign-off run (`.ci/run` on a clean clone, eight cores) took 98 minutes of wall time, with the machine loaded to 15 to 29 processes for most of it, so it used about 12 to 13 CPU-hours. That is over three times the 3.5 CPU-hours that CI aims at, and such a run cannot finish within CI's 120 minutes on a machine of two cores. The whole-circuit conversions take nearly all of it. Each is a run of its own, and costs about 180 s of CPU on an idle machine (the note on the cost of a whole-circuit conversion).

| Bench | Runs in a sign-off | Conversions a run |
|---|---|---|
| `adc_dc` | 10 | 8 or 12 (four trim inputs at up to two codes, then the other four) |
| `adc_ramp` | 1 | 40 (eight trim conversions and 32 ramp conversions) |
| `adc_speed` | 2 | 3, in one process |
| `adc_startup` | 3 | 7, in one process |
| `ra_gain` | 3, and 3 more for the planted fault | 48 of the core alone, about 5 minutes |
| `ra_temp` | 3 | 50 of the core alone |
| `mode_offset` | 30 | 17 of the core alone (11 comparator decisions and 6 amplifications), about 75 s |
| `s2_comp` | 90 | under 0.1 minutes each |
| `logic_bench` | 1, and 1 more for the planted fault | about 1 minute |
