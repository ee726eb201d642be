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

The last full sign-off run was `.ci/run` on a clean clone of commit 0875e96 on eight cores, at the corners of the specification (tt 1.2 V 27 C, ss_cold 1.08 V 0 C, ff_hot 1.32 V 70 C). Every figure comes from the schematic core, because the converter's benches do not simulate the drawn core yet. On the drawn core, the slow ramp at tt fails `function_typical`, and no trim code brings the residue gain into its band at tt. Below are the worst value and the range of each missed row that it printed, and the figures of the DC samples from the benches' logs. Its verdicts were SIGNOFF OPEN on both configurations, and the tree differs from that commit in `signoff/pending` and in documents only. Every missed row stands in `signoff/pending` with its figure and reason.

| Row | Figure in the last run | Limit | Bench |
|---|---|---|---|
| `residue_gain_trimmed`, three samples a corner | 13.37 to 38.14, 8 of 9 outside | 29.44 to 34.56 | `ra_gain` |
| `residue_gain_untrimmed` (stretch), no mismatch | 18.56 (ss_cold) to 45.90 (ff_hot), tt inside | 26.24 to 37.76 | `ra_gain` |
| `residue_gain_cold` / `residue_gain_hot`, 27 C code | 21.39 to 46.50 / 19.92 to 43.22, tt met | 28.8 to 35.2 | `ra_temp` |
| `residue_linearity` | 0.30 to 2.16 LSB2, ff_hot missed | 1 LSB2 (project row) | `ra_gain` |
| `held_residue_check`, six residues at tt | 18.56% | 2% (project row) | `held_residue` |
| `mode_offset`, 30 samples at tt | 9 samples without a figure | 2 mV at 3 sigma (project row) | `mode_offset` |
| `dc_linearity`, `function_every_corner` | 0.84 to 6.97 LSB and 2.46 to 32.46 LSB in 8 samples; no figure at tt sample 2 (a mixed-view process stopped working) | 2 LSB, 8 LSB | `adc_dc` |
| `sndr_near_nyquist`, worst of 20 seeds | 44.19 (ff_hot) to 55.20 dB (tt) | 54 dB | `model` |
| `sfdr` (stretch) | 57.63 to 61.68 dB | 64 dB | `model` |
| `conversion_time` / `conversion_time_10msps` (stretch), ss_cold 0 and 70 C | 101.96 to 109.16 ns | 200 ns / 100 ns | `adc_speed` |

The other 23 rows were met on the schematic core: `function_typical` (the ramp), `conversion_time`, `power`, `startup_drdy`, `startup_time`, `stage2_comparator_offset_sigma`, `model_gain_agreement`, the seven logic bench and flow rows, `top_plate_droop_fast_low_supply`, `residue_monotonic`, both `logic_margin` rows, `logic_views_agree` and `logic_views_agree_corners`, both trim-step rows, and `sndr_near_nyquist_typical`, the row on which the model's planted fault was caught. The planted faults in the trim segments and the code correction were caught too. Its report gives the worst figure of each met row, among them 1.01 LSB for `function_typical`, 62.57 uW for `power` and 109.16 ns for `conversion_time`; the table of every row by corner in `doc/datasheet.md` is of the run of commit 01bf130 (the same circuits at trtol 7), since the datasheet's generator needs every DC sample's codes. The drawn core passes DRC and LVS in `signoff/ra_core.toml`, and its extracted gain at tt is 48.63 against 25.53 on its schematic, because the replica carries full-size wires (note on the drawn core against its schematic). It is shown in `doc/ra_core_layout.png` (written by `make layout`).

On the schematic core, the residue amplifier holds its trimmed gain at tt without mismatch and misses it at ss_cold and ff_hot and in mismatch samples: the timer's replica has about as much offset as its built-in imbalance, and its capacitive imbalance is a current ratio that does not follow the regeneration over the corners (note on the replica timer, findings 22 and 23 of the design review). The DC rows miss for the same reasons. The timer that replaces it has a written plan, an independent review of that plan (design review, rows 36 to 46) and first cuts in `study/`: a replica with its imbalance as a voltage on its own gates spreads the untrimmed gain 1.21 to 1 over the corners on `ra_gain` (2.5 to 1 now), a half-size replica with the latch's NMOS fingers nulls its offset to 0.28 to 0.46 mV of sigma, and a released NMOS pair takes the mode offset to 1.27 mV of sigma in six samples (notes on the plan, on the replica timer with a voltage imbalance, on nulling the replica's offset and on the mode offset).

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

On the schematic at tt, `make` on this tree printed codes 169, 518 and 769 for -600, 12.3 and 450 mV, against ideal codes of 170.17, 518.5 and 767.5 (`adc_demo` with the mixed view at trtol 15, 295 s of CPU on one core, with a sign-off check running beside it).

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

The last sign-off run (commit 0875e96) took 85.0 minutes of wall time on eight cores. The machine's busy CPU over the run, read from the kernel's counters by `.ci/run`, was 7.97 hours, against the 5 CPU-hours that CI aims at (3.5 to land on two cores) and 45 minutes of wall time. One mixed-view ngspice process of `adc_dc` (tt sample 2) stopped working in that run, all its threads waiting, and held its slot for the bench's 60-minute limit with little CPU, which lengthened the wall time. The run of commit 1f4661a, with the same circuits, took 8.34 CPU-hours and 93.2 minutes with two such processes. The split below is the sum of the `cpu_seconds` that each bench run of the last run printed.

| Bench | Runs in a sign-off | What a run converts | Sequencer | CPU in the last run (minutes) |
|---|---|---|---|---|
| `adc_dc` | 10 | 4 whole periods at tt for power; 8 or 12 conversions in each mismatch sample | transistor for power, mixed in the samples | 128 in the 9 runs that finished |
| `ra_gain` | 12, and 3 more for the planted fault | 48 amplifications of the core alone at nominal (eight codes side by side now), the search's codes in a mismatch sample, no sweep now | | 64, and 28 for the fault |
| `adc_ramp` | 1 | 44 (12 trim conversions at two codes and 32 ramp conversions) | mixed | 53 |
| `mode_offset` | 30 | 17 of the core alone | | 39 in the 21 runs that printed it |
| `adc_startup` | 3 | 7, in one process | transistor at tt, mixed at ss_cold and ff_hot | 25 |
| `held_residue` | 5 | at tt 10 (six inputs, two of them again with 50 ps added after `done` and in the mixed view) and 6 of the core alone; 2 in each sample at ss_cold and ff_hot | both | 36 |
| `model` | 3, and 1 more for the planted fault (3 before) | 15 to 20 amplifications of the core, the 13-point law, and one `.noise` run | | 17, and 6 for the fault |
| `ra_temp` | 3 | 25 or 30 of the core alone | | 17 |
| `adc_speed` | 2 | 3, in one process | transistor | 11 |
| `logic_flow` | 1 | the stock OpenROAD flow and two OpenSTA runs | | 1.6 |

The floor that remains is the locked rows themselves: about 180 whole-circuit conversions, of which even with every cell outside the races in Icarus each costs about 63 s, plus about 2.5 CPU-hours of block benches, about 6.25 CPU-hours in all (note on whole-circuit cost). The budget row stands in `signoff/pending` as `ci:busy_cpu`.
