# Pemtrix datasheet

Pemtrix is a 10-bit, 5 MS/s two-stage pipelined SAR ADC on IHP SG13G2 at 1.2 V, for the receive channel of a wearable ultrasound patch. A 6-bit first stage samples the differential input on a MIM array, a strong-arm latch amplifies its residue by 32 and is stopped there by a trimmed dynamic timer, and a 6-bit second stage resolves the held residue in two 3-bit cycles. An asynchronous sequencer of kit standard cells runs the conversion and corrects the code.

The design is not signed off. Several rows of the specification are still missed (the residue gain over corners and mismatch, and with it the DC linearity), and the figures below say so row by row.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vinp`, `vinn` | analog in | Differential input, -0.9 V to +0.9 V differential around a 0.45 V common mode |
| `vref` | analog in | Reference, 0.9 V; full scale is twice `vref` differential |
| `clk` | in | Conversion clock; high for acquisition, the falling edge samples |
| `rst_n` | in | Active-low reset of the sequencer. Hold it low until `vdd`, `vddd` and `vref` have settled. The sequencer has no power-on reset, and without this reset a slow supply ramp can leave it where `drdy` never rises. |
| `trim0` to `trim2` | in | Timer trim code, 0 to 7; code 4 is the untrimmed setting |
| `dout0` to `dout9` | out | Output code, offset binary, valid while `drdy` is high |
| `drdy` | out | Rises when the code is registered, falls at the next sampling edge |
| `vdd`, `vddd`, `vss` | supply | Analog supply, sequencer supply (same voltage), ground |

## Timing

| Parameter | Value |
|---|---|
| Sample rate | 5 MS/s (200 ns period) |
| Acquisition (`clk` high) | 20 ns at the shortest |
| Sampling instant | falling edge of `clk` |
| Conversion, sampling edge to `drdy`, slowest trim code | at most 200 ns at ss, 1.08 V, 0 and 70 C |

A rising edge of `clk` ends an unfinished conversion, registers the decisions made so far and raises `drdy`. After `rst_n` is released, the code follows the first good conversion, with the clock running.

## Supply and reference

| Parameter | Value |
|---|---|
| Supply `vdd`, `vddd` | 1.2 V, 1.08 to 1.32 V at the corners |
| Reference `vref` | 0.9 V from a 5 ohm source; the converter decouples it on chip |
| Power at 5 MS/s, typical | see the row `power` below; reference and logic included |
| Temperature | 0 to 70 C |

## Trim

The residue gain is set by a 3-bit code on `trim0` to `trim2`, and a higher code lowers it. On the schematic core each step lowers the gain by about 3 to 4% at tt (rows `trim_steps_monotonic` and `trim_steps_even` under Figures), and the codes reach further above code 4 than below it. On the drawn core the steps are smaller and uneven. The code of a die is found once at 27 C at its process and supply: convert a few DC inputs, read the gain from the stage-2 part of the codes against their residues, and keep the code nearest a gain of 32. The benches `ra_gain` (binary search on the core's held residue) and `adc_dc` (a walk by conversions) do the same.

## Figures

Every figure names the run that made it and whether it comes from the schematic or the extracted core. The figures of the converter and of its residue amplifier are of the schematic core: on the drawn core, the slow ramp at tt fails `function_typical`, and no trim code brings the residue gain into its band at tt. The table and plots are of the run of commit 01bf130, whose circuits are those of this tree; the benches have since moved to trtol 15 and `held_residue` to six residues. The later run of commit 0875e96, with the same circuits, gave no codes for one DC sample, so the generator, which needs every sample's codes, could not redraw the table from it; `signoff/pending` gives that run's figures of the missed rows. The table below is written by `scripts/datasheet.py` from the values of that run, row by row and corner by corner.

<!-- rows: written by scripts/datasheet.py -->
Figures of the sign-off run `.ci/run` on a clean clone of commit 01bf130 (eight cores), at tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C). Netlist says whether a figure comes from the schematic, from the extracted core (layout) or from the configured logic; the rows of the configuration `pemtrix` come from the schematic, because its benches do not simulate the drawn core yet.

| Configuration | Row | Where | Figure | Netlist |
|---|---|---|---|---|
| pemtrix | residue_gain_trimmed | tt sample 1 | 22.42 | schematic |
| pemtrix | residue_gain_trimmed | tt sample 2 | 23.35 | schematic |
| pemtrix | residue_gain_trimmed | tt sample 3 | 28.34 | schematic |
| pemtrix | residue_gain_trimmed | ss_cold sample 1 | 13.41 | schematic |
| pemtrix | residue_gain_trimmed | ss_cold sample 2 | 15.03 | schematic |
| pemtrix | residue_gain_trimmed | ss_cold sample 3 | 20.08 | schematic |
| pemtrix | residue_gain_trimmed | ff_hot sample 1 | 35.76 | schematic |
| pemtrix | residue_gain_trimmed | ff_hot sample 2 | 32.03 | schematic |
| pemtrix | residue_gain_trimmed | ff_hot sample 3 | 37.68 | schematic |
| pemtrix | residue_gain_cold | tt | 32.72 | schematic |
| pemtrix | residue_gain_cold | ss_cold | 21.45 | schematic |
| pemtrix | residue_gain_cold | ff_hot | 46.66 | schematic |
| pemtrix | residue_gain_hot | tt | 30.82 | schematic |
| pemtrix | residue_gain_hot | ss_cold | 19.95 | schematic |
| pemtrix | residue_gain_hot | ff_hot | 43.33 | schematic |
| pemtrix | residue_gain_untrimmed | tt | 32.29 | schematic |
| pemtrix | residue_gain_untrimmed | ss_cold | 18.59 | schematic |
| pemtrix | residue_gain_untrimmed | ff_hot | 46.03 | schematic |
| pemtrix | dc_linearity | tt sample 1 | 6.967 | schematic |
| pemtrix | dc_linearity | tt sample 2 | 3.045 | schematic |
| pemtrix | dc_linearity | tt sample 3 | 3.734 | schematic |
| pemtrix | dc_linearity | ss_cold sample 1 | 6.122 | schematic |
| pemtrix | dc_linearity | ss_cold sample 2 | 5.385 | schematic |
| pemtrix | dc_linearity | ss_cold sample 3 | 6.093 | schematic |
| pemtrix | dc_linearity | ff_hot sample 1 | 2.383 | schematic |
| pemtrix | dc_linearity | ff_hot sample 2 | 1.491 | schematic |
| pemtrix | dc_linearity | ff_hot sample 3 | 0.839 | schematic |
| pemtrix | function_every_corner | tt sample 1 | 24.14 | schematic |
| pemtrix | function_every_corner | tt sample 2 | 6.42 | schematic |
| pemtrix | function_every_corner | tt sample 3 | 10.42 | schematic |
| pemtrix | function_every_corner | ss_cold sample 1 | 32.46 | schematic |
| pemtrix | function_every_corner | ss_cold sample 2 | 10.42 | schematic |
| pemtrix | function_every_corner | ss_cold sample 3 | 13.42 | schematic |
| pemtrix | function_every_corner | ff_hot sample 1 | 12.46 | schematic |
| pemtrix | function_every_corner | ff_hot sample 2 | 2.46 | schematic |
| pemtrix | function_every_corner | ff_hot sample 3 | 5.46 | schematic |
| pemtrix | function_typical | tt | 1.7 | schematic |
| pemtrix | conversion_time | ss_cold temp=0 | 101.8 | schematic |
| pemtrix | conversion_time | ss_cold temp=70 | 108.9 | schematic |
| pemtrix | conversion_time_10msps | ss_cold temp=0 | 101.8 | schematic |
| pemtrix | conversion_time_10msps | ss_cold temp=70 | 108.9 | schematic |
| pemtrix | power | tt | 62.42 | schematic |
| pemtrix | startup_drdy | tt | 0 | schematic |
| pemtrix | startup_drdy | ss_cold | 0 | schematic |
| pemtrix | startup_drdy | ff_hot | 0 | schematic |
| pemtrix | startup_time | tt | 0 | schematic |
| pemtrix | startup_time | ss_cold | 0 | schematic |
| pemtrix | startup_time | ff_hot | 0 | schematic |
| pemtrix | stage2_comparator_offset_sigma | tt, sigma of 30 samples | 5.914 | schematic |
| pemtrix | stage2_comparator_offset_sigma | ss_cold, sigma of 30 samples | 5.479 | schematic |
| pemtrix | stage2_comparator_offset_sigma | ff_hot, sigma of 30 samples | 6.537 | schematic |
| pemtrix | sndr_near_nyquist | tt | 55.13 | schematic |
| pemtrix | sndr_near_nyquist | ss_cold | 46.61 | schematic |
| pemtrix | sndr_near_nyquist | ff_hot | 44.12 | schematic |
| pemtrix | sfdr | tt | 61.73 | schematic |
| pemtrix | sfdr | ss_cold | 61.05 | schematic |
| pemtrix | sfdr | ff_hot | 57.55 | schematic |
| pemtrix | model_gain_agreement | tt | 1.859 | schematic |
| pemtrix | model_gain_agreement | ss_cold | 0.8385 | schematic |
| pemtrix | model_gain_agreement | ff_hot | 2.959 | schematic |
| pemtrix | logic_bench_failures | tt | 0 | configured |
| pemtrix | logic_unknown_after_reset | tt | 0 | configured |
| pemtrix | logic_route_violations | tt | 0 | configured |
| pemtrix | logic_setup_slack_slow | tt | 0 | configured |
| pemtrix | logic_hold_slack_slow | tt | 0.1593 | configured |
| pemtrix | logic_setup_slack_fast | tt | 0 | configured |
| pemtrix | logic_hold_slack_fast | tt | 0.1184 | configured |
| pemtrix | top_plate_droop_fast_low_supply | ff_hot vdd=1.08 | -0.003399 | schematic |
| pemtrix | residue_linearity | tt | 0.8789 | schematic |
| pemtrix | residue_linearity | ss_cold | 0.2986 | schematic |
| pemtrix | residue_linearity | ff_hot | 2.173 | schematic |
| pemtrix | residue_monotonic | tt | 1 | schematic |
| pemtrix | residue_monotonic | ss_cold | 1 | schematic |
| pemtrix | residue_monotonic | ff_hot | 1 | schematic |
| pemtrix | held_residue_check | tt | 5.642 | schematic |
| pemtrix | logic_margin_failures | tt | 0 | configured |
| pemtrix | logic_margin_unknown | tt | 0 | configured |
| pemtrix | logic_views_agree | tt | 0 | schematic |
| pemtrix | logic_views_agree_corners | ss_cold sample 1 | 0 | schematic |
| pemtrix | logic_views_agree_corners | ss_cold sample 2 | 0 | schematic |
| pemtrix | logic_views_agree_corners | ff_hot sample 1 | 0 | schematic |
| pemtrix | logic_views_agree_corners | ff_hot sample 2 | 0 | schematic |
| pemtrix | trim_steps_monotonic | tt | 2.936 | schematic |
| pemtrix | trim_steps_monotonic | ss_cold | 2.487 | schematic |
| pemtrix | trim_steps_monotonic | ff_hot | 1.938 | schematic |
| pemtrix | trim_steps_even | tt | 3.968 | schematic |
| pemtrix | trim_steps_even | ss_cold | 3.973 | schematic |
| pemtrix | trim_steps_even | ff_hot | 2.55 | schematic |
| ra_core | core_decisions | tt | 0 | layout |
| ra_core | core_decisions | ss_cold | 0 | layout |
| ra_core | core_decisions | ff_hot | 0 | layout |
| ra_core | core_gain | tt | 48.63 | layout |
| ra_core | core_area | the bounding box of ra_core | 6820 | layout |
<!-- end of rows -->

## Curves

`scripts/datasheet.py` draws these plots from the same sign-off run as the table above.

Held residue against the residue at the trimmed code, nominal corners (`ra_gain`, schematic):

![held residue](datasheet-held-residue.png)

Code errors of the eight DC inputs in every mismatch sample, after the trim by conversions (`adc_dc`, schematic, sequencer in its mixed view). The grey band is the specification's 8 LSB:

![DC inputs](datasheet-dc-inputs.png)

Spectrum of the model near Nyquist at tt, a 2.401 MHz sine at 0.5 dB below full scale, 4096 samples (`model`, parameters from block runs on the schematic):

![model spectrum](datasheet-spectrum.png)

Layout of the residue amplifier core (`make layout`):

![ra_core layout](ra_core_layout.png)
