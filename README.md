# Pemtrix

Pemtrix is a 10-bit, 5 MS/s two-stage pipelined SAR ADC on IHP SG13G2 at 1.2 V, for the receive channel of a wearable ultrasound patch. A 6-bit first stage with one redundant step hands its residue to a strong-arm latch, which amplifies it by 32 and is stopped there by a timer. The timer is a quarter-size replica of the latch that fires with it and decides on a built-in capacitive imbalance, which the 3-bit trim sets by switching MIM segments through PMOS switches. The same latch makes every stage-1 decision, so stage 1's thresholds and the amplified residue share one offset. A 6-bit second stage resolves the held residue in two 3-bit cycles with two small DACs, two comparators and an interpolating comparator. An asynchronous SystemVerilog sequencer, run as its sg13g2_stdcell netlist, drives both stages and forms the corrected code.

```
VINP/VINN --> [s1_dac] --top plates--> [ra_core: ra_latch, ra_bias, ra_timer, s2_sample, ra_decision]
                 ^                          |  dec, valid, done           |  held residue x32
                 |  ctl_p, ctl_m            v                             v
            [sequencer, stdcell netlist] <--+------- [s2_dac A, B] --> [s2_comp A, B, s2_interp]
                 |       ^  clk_ra, clk_s2 from [async_clock]
                 v
            DOUT[9:0], DRDY
```

Every device is an sg13_lv MOS or a cap_cmim. The blocks, their ports and the handshakes between them are in `doc/blocks.md`, and the datasheet for a user of the converter is `doc/datasheet.md`.

## Results

The table below is the last full sign-off run, `.ci/run` on a clean clone of commit 01bf130 on eight cores, at the corners of the specification (tt 1.2 V 27 C, ss_cold 1.08 V 0 C, ff_hot 1.32 V 70 C). Every figure comes from the schematic, because the converter's benches do not simulate the drawn core yet. The run leaves its full table in `build/signoff/pemtrix/spec/table.md`. Every row that it missed stands in `signoff/pending` with its figure and reason. Its verdict was SIGNOFF FAIL, because the model's planted fault could not be judged while the SNDR row fails at ss_cold and ff_hot without it; that fault is now listed in `signoff/pending` too, and the tree differs from that commit in that list and in documents only.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Residue gain, trimmed, samples 1 to 3 (each trimmed on its own) | 22.42, 23.35, 28.34 | 13.41, 15.03, 20.08 | 35.76, 32.03, 37.68 | 29.44 to 34.56 | `ra_gain` |
| Residue gain without mismatch, trimmed (code) and untrimmed | 32.66 (4), 32.29 | 21.57 (0), 18.59 | 44.21 (7), 46.03 | 26.24 to 37.76 untrimmed (stretch) | `ra_gain` |
| Held residue, largest distance from its line | 0.88 LSB2 | 0.30 LSB2 | 2.17 LSB2 | 1 LSB2 (project row) | `ra_gain` |
| Held residue monotonic over plus and minus 0.75 LSB1 | yes | yes | yes | yes (project row) | `ra_gain` |
| Trim steps, smallest and largest | 2.94%, 3.97% | 2.49%, 3.97% | 1.94%, 2.55% | above 0, at most 6% (project rows) | `ra_gain` |
| Residue gain with the 27 C code, 0 / 70 C | 32.72 / 30.82 | 21.45 / 19.95 | 46.66 / 43.33 | 28.8 to 35.2 | `ra_temp` |
| Held residue in the converter against the block bench | 5.64% | | | 2% (project row) | `held_residue` |
| Mixed and transistor-level sequencer, conversions that disagree | 0 of 2 (held residue within 0.22%) | 0 of 2 samples (within 0.21%) | 0 of 2 samples (within 0.62%) | 0 (project rows) | `held_residue` |
| Latch threshold as amplifier less as comparator, 30 samples | -12.06 to +15.49 mV in 21 samples (sigma 7.93 mV), 9 without a figure | | | plus or minus 2 mV at 3 sigma (project row) | `mode_offset` |
| Stage-2 comparator offset sigma, 30 seeds | 5.48 to 6.54 mV over the three corners, worst at ff_hot | | | 12 mV | `s2_comp` |
| Start-up: missed conversions, first good conversion | 0, 0 | 0, 0 | 0, 0 | 0, 8 | `adc_startup` |
| DC inputs: distance from the fitted line, samples 1 to 3 | 6.97, 3.04, 3.73 LSB | 6.12, 5.38, 6.09 LSB | 2.38, 1.49, 0.84 LSB | 2 LSB | `adc_dc` |
| DC inputs: worst error, samples 1 to 3 | 24.14, 6.42, 10.42 LSB | 32.46, 10.42, 13.42 LSB | 12.46, 2.46, 5.46 LSB | 8 LSB | `adc_dc` |
| Power at 5 MS/s, middle trim code | 62.4 uW (logic 20.4 uW) | | | 100 uW | `adc_dc` |
| Ramp of 32 conversions, worst error | 1.70 LSB | | | 3 LSB | `adc_ramp` |
| Cycle, 20 ns acquisition, slowest trim, 0 / 70 C | | 101.8 / 108.9 ns | | 200 ns (100 ns stretch) | `adc_speed` |
| Stage-1 top-plate droop at ff, 70 C, 1.08 V | | | -0.0034 mV | 0.2 mV (project row) | `s1_dac_tran` |
| Logic bench, failures and unknown outputs | 0 and 0 (RTL and three SDF corners) | | | 0 (also at 0.66 and 1.52 times the Icarus part's delays) | `logic_bench`, `logic_margin` |
| Sequencer routed by the stock OpenROAD flow: violations, setup and hold slack at slow and fast | 0; 0 and 0.159 ns (slow), 0 and 0.118 ns (fast); 321 cells, 2745 um2 | | | 0, and no negative slack | `logic_flow` |
| Model, worst of 20 seeds near Nyquist: SNDR, SFDR (stretch) | 55.13, 61.73 dB | 46.61, 61.05 dB | 44.12, 57.55 dB | 54 dB, 64 dB | `model` |
| Model residue gain against the transistors' | 1.86% | 0.84% | 2.96% | 5% | `model` |

The planted faults in the trim segments and the code correction were caught; the model's fault (a stage-1 capacitor drawn two units instead of one) took the SNDR at tt from 55.13 to 30.98 dB, but cannot be judged while the row fails at ss_cold and ff_hot. The model takes its mode offset at the project row's bound, which the measured samples exceed, so its SNDR is optimistic (note on the behavioural model). The residue amplifier holds its trimmed gain at tt without mismatch, and misses it at ss_cold and ff_hot and in every mismatch sample at tt and ss_cold. The timer's replica has about as much offset as its built-in imbalance, and its capacitive imbalance is a current ratio that does not follow the regeneration over the corners (the note on the replica timer, and findings 22 and 23 of the design review). The DC rows miss for the same reasons. The drawn core passes DRC and LVS in `signoff/ra_core.toml`, but its extracted gain at tt is 48.63 against 25.53 on its schematic, because the replica carries full-size wires (note on the drawn core against its schematic). It is shown in `doc/ra_core_layout.png` (written by `make layout`).

## Sequencer views

`make rtl` writes the sequencer twice from one synthesis. `build/rtl/sequencer.sp` holds all 229 cells at transistor level (1274 MOS). `build/rtl/sequencer_mixed.sp` keeps 183 of them at transistor level (858 MOS) and runs the code arithmetic and the output latches (46 cells) in Icarus through d_cosim, with the SDF of the Liberty nearest the corner. The cells on analog nets, the strobe gates, the token and decision latches and the logic that drives the DAC controls and `drdy` stay at transistor level in both.

| Bench | Sequencer |
|---|---|
| `adc_dc` mismatch samples, `adc_ramp`, `adc_demo` | mixed view |
| `adc_startup` | transistor level at tt, mixed view at ss_cold and ff_hot |
| `adc_dc` power run at tt, `adc_speed` | transistor level, since their figures are the logic's current and timing |
| `held_residue` | both views: at tt the comparison `logic_views_agree` shares the transistor-level conversions of the held residue check, and at ss_cold and ff_hot `logic_views_agree_corners` converts one input in each of two mismatch samples |
| `logic_margin` | gate level in Icarus, the mixed view's Icarus part with its delays scaled by 0.66 and 1.52 |

ngspice cuts the truncation tolerance trtol to 1 in any circuit with an XSPICE device, which doubled the time points of a mixed-view conversion. The option `xtrtol` gives the mixed view the transistor view's tolerance, and a conversion in the mixed view then takes 23 to 37% less CPU than at transistor level, with the same codes (the note on the gate-level sequencer). The benches run at trtol 15 rather than ngspice's 7, which took 12 to 21% off a conversion and moved one code of 24 by 1 LSB. `held_residue`, which reads held voltages to 1%, keeps 7 in both views, because at 15 its two views differed by 1.57% (the note on whole-circuit cost).

## Sign-off

The project needs the `signoff` command, which is installed on the development and CI machines. `signoff run signoff/ra_core.toml` checks the drawn residue amplifier core (DRC with the kit's KLayout deck, LVS with netgen, extraction with Magic, and one row on the core alone), and `signoff run signoff/pemtrix.toml` judges the whole design against the specification's rows. Only a last line of SIGNOFF PASS is signed off. Every row, cell and fault that is not met or not built yet stands in `signoff/pending`, with its measured figure and reason, and `make test` prints that list.

## Use

Two commands do all the set-up on a fresh machine with the kit and the tools:

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer, writes both of its netlists, and converts three DC inputs at tt, printing each code beside its ideal value |
| `make test` | Runs pytest, draws the core, then `signoff run` on `signoff/ra_core.toml` and `signoff/pemtrix.toml`, and prints `signoff/pending` |

On the schematic at tt, `make` on this tree printed codes 169, 518 and 769 for -600, 12.3 and 450 mV, against ideal codes of 170.17, 518.5 and 767.5 (`adc_demo` with the mixed view, 220 s of CPU on one core).

Other targets are `make layout` (draws `ra_core` into `build/layout/ra_core.gds` and renders `doc/ra_core_layout.png`), `make tables` (gm/ID and gate-delay tables in `build/tables`), `make rtl`, `make logic_bench`, `make logic_margin` (the logic bench with the Icarus part's delays scaled), `make logic_flow` (the sequencer through the stock OpenROAD flow, timed at slow and fast) and `make lock` (copies the locked rows). While designing, one bench runs at one corner with `signoff sim signoff/pemtrix.toml BENCH --corner tt`.

## Files

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, with the reasons for the sizes beside the devices |
| `rtl/` | The sequencer |
| `benches/` | Plain ngspice decks |
| `pemtrix/` | Command benches, measurements, trim search and table generator (Python) |
| `layout/` | The gdstk script that draws `ra_core` on the kit's device cells, and its helpers |
| `scripts/` | Synthesis, the netlist writer, the SDF editor and the datasheet's plots |
| `flow/` | Settings, constraints and hooks of the sequencer's OpenROAD flow |
| `tests/` | pytest cases, the logic bench, and planted faults |
| `signoff/` | Configuration, the copy of the locked rows, and the pending list |
| `doc/` | Block interfaces, design review, design notes |
| `study/` | First cuts of the next replica timer, its offset null and the mode-offset trials, as patches on the tree and the scripts that ran them (not used by the sign-off) |

## Run times

The last sign-off run took 77.7 minutes of wall time on eight cores, 60.5 of them in the spec check and 16.7 in the planted faults. The machine's busy CPU over the run, read from the kernel's counters by `.ci/run`, was 8.77 hours, against the 5 CPU-hours that CI aims at (3.5 to land on two cores) and the 45 minutes of wall time. The run before, of commit 0aa4e25, took 10.25 CPU-hours and 83.4 minutes without the model and the flow. Such a run would still take about four and a half hours on two cores, so it cannot land there yet.

The CPU of each command bench below is the user and system time of its simulations, which the bench prints as `cpu_seconds`. The rest of the busy time (about 0.67 hours) is the nine `mode_offset` samples that gave no figure and so printed no CPU time, `s2_comp`, the logic benches, synthesis, the layout and the checks of the drawn core.

| Bench | Runs in a sign-off | What a run converts | Sequencer | CPU (minutes) |
|---|---|---|---|---|
| `adc_dc` | 10 | 4 whole periods at tt for power; 8 or 12 conversions in each mismatch sample (four trim inputs at one or two codes, then the other four) | transistor for power, mixed in the samples | 150 |
| `ra_gain` | 12, and 3 more for the planted fault | 48 amplifications of the core alone at nominal, 23 or 28 in a mismatch sample (the search's codes and the sweep) | | 77, and 26 for the fault |
| `adc_ramp` | 1 | 44 (12 trim conversions at two codes and 32 ramp conversions) | mixed | 61 |
| `mode_offset` | 30 | 17 of the core alone | | 47 in the 21 runs that printed it |
| `adc_startup` | 3 | 7, in one process | transistor at tt, mixed at ss_cold and ff_hot | 29 |
| `held_residue` | 5 | 6 at tt (two inputs, with 50 ps added after `done` and in the mixed view) and 2 of the core alone; 2 in each sample at ss_cold and ff_hot (one input in both views) | both | 27 |
| `model` | 3, and 3 more for the planted fault | 15 to 20 amplifications of the core for the 27 C trim, the 13-point law, and one `.noise` run | | 20, and 19 for the fault |
| `ra_temp` | 3 | 25 or 30 of the core alone (the 27 C search's codes, then 0 and 70 C) | | 18 |
| `adc_speed` | 2 | 3, in one process | transistor | 12 |
| `logic_flow` | 1 | the stock OpenROAD flow and two OpenSTA runs | | 1.5 |

A mixed-view conversion cost about 88 s of CPU in this run (8464 s over the 96 conversions of `adc_dc`'s samples) against about 130 s at transistor level in the run before. The cuts that bought nothing lost are in the note on whole-circuit cost: the mixed view with the transistor view's truncation tolerance, and trim searches in `ra_gain`'s samples and `ra_temp` that measure only the codes they visit. The floor that remains is the locked rows themselves: 72 whole-circuit conversions for the nine mismatch samples of the DC rows alone, at about 90 s each, before any trim, and the model, the flow and the extracted core still to grow into it.
