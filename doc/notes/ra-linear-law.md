# Residue amplifier: a held law that is a line

The residue amplifier held a comparator's output. Two changes make it hold 32 times the residue at tt: the stage-2 switches are now boosted NMOS devices that let the DACs follow the latch during regeneration, and the timer senses the outputs' common mode through a capacitive average, so its trip no longer depends on the residue. Every figure below comes from the schematic with estimated wire loads. The held law of the final cut at tt is also plotted, in the figure ra-held-law-tt beside these notes' folder.

## Design

- `s2_sample` drives one NMOS switch (4 um, two fingers) from each latch output to each DAC. Each side has a boost in the style of the stage-1 top-plate reset. A 290 fF MIM is charged to vdd while `pass` is low and is then placed between the latch output and the switch gates, so the gate tracks the output about 1 V above it (2.23 V against an output of 1.2 V in the precharge at tt). The PMOS halves of the switches are gone.
- `ra_timer` averages `outp` and `outm` on a node `cm` through two 19 fF MIMs. `cm` is reset with the latch to `lvl`, one diode drop of a PMOS below vdd, from a diode and a 1 uA sink. The timer devices therefore start to conduct as soon as the outputs fall, and their drive follows |Vtp|.
- The timer devices use long channels (0.39 um for the 2.4 um base device) and charge a 180 fF MIM (11 um by 11 um), so that `done` comes near the fixed stop instant that gave a straight law (about 4.5 ns after `clk_ra` at tt).
- The seven trim segments are all 0.15 um wide, with lengths from 0.6 to 0.8 um setting their shares. One 4% step is only about 20 ps of regeneration at tt.
- The trim decode, `ra_latch`, `ra_bias`, `ra_decision` and the ports of `ra_core` are unchanged.

## Held law at tt

Both columns are from `signoff sim signoff/pemtrix.toml ra_gain --corner tt`, which trimmed to code 7 both times. "Before" is the landed cells with the new bench, "after" is the final cut.

| Input residue (LSB1) | Held before (mV) | Held after (mV) |
|---|---|---|
| -0.75 | -405.8 | -581.6 |
| -0.625 | -395.8 | -514.6 |
| -0.5 | -382.9 | -438.1 |
| -0.25 | -347.4 | -247.1 |
| -0.125 | -310.7 | -135.8 |
| -1/32 | -225.2 | -34.8 |
| 0 | +139.9 | -3.7 |
| +1/32 | +257.6 | +33.3 |
| +0.125 | +310.3 | +134.3 |
| +0.25 | +347.9 | +252.4 |
| +0.5 | +383.6 | +435.0 |
| +0.625 | +394.3 | +510.6 |
| +0.75 | +404.3 | +580.5 |

| Figure | Before | After |
|---|---|---|
| `gain` (span slope, trimmed) | 35.10 | 32.27 |
| `gain_untrimmed` (code 4) | 33.91 | 36.06 |
| `gain_code0` to `gain_code7` | 39.45 to 31.69 | 42.65, 40.85, 39.21, 37.68, 36.06, 34.54, 33.15, 31.94 |
| `linearity_lsb2` | 7.59 | 0.93 |
| `monotonic` | 1 | 1 |
| `trim_step_max_pct`, `trim_step_min_pct` | 4.87, 2.08 | 4.29, 3.65 |
| `gain_trip`, `gain_hold` | 48.65, 36.01 | 24.27, 32.35 |
| `t_done_ns`, `t_valid_ns` | 3.61, 6.18 | 4.62, 6.90 |

The law still compresses a little at the ends (about 28 near plus and minus 0.5 LSB1 against about 34 near zero), so the linearity sits just under its 1 LSB2 limit. The trimmed code is 7, the end of the range, because the untrimmed gain is 13% high at tt.

## Attempts

The scratch runs are `ra_bench` decks of code 4 run by plain ngspice at tt, with five residues over plus or minus 0.5 LSB1 unless stated.

| Attempt | Change | Result |
|---|---|---|
| 1 | Boosted switches with a 150 fF MIM and a weak bottom-plate pull-down; timer on a `cm` of two 10 fF MIMs reset to vdd | Comparator law again: held plus or minus 1.2 V, `done` 9 to 12 ns after `clk_ra`. `cm` fell only to 0.85 V, where the timer devices barely conduct. The boost gave only 0.67 V of gate drive and the DAC lagged the latch by 40 mV. |
| 2 | 290 fF boost MIM with a 0.5 um pull-down; `cm` reset to the diode level through an NMOS | The NMOS could not pass 0.76 V, so `cm` still started at 1.10 V. The DAC now followed the latch within 10 mV. |
| 3 | PMOS reset of `cm`; timer node MIM 5 um and 7 um square | Linear but far too early: gain 3.1 and 4.7, `done` at 2.0 and 2.4 ns, linearity 0.01 LSB2. |
| 4 | Timer channels three times longer; MIM 5 and 7 um | Gain 5.4 and 10.3, `done` at 2.6 and 3.3 ns. |
| 5 | MIM 9 and 10 um, nine residues to plus or minus 0.75 LSB1 | Gain 19.3 (linearity 0.38 LSB2, `done` 4.10 ns) and 26.6 (0.76 LSB2, 4.51 ns). |
| 6 | MIM 11 um; `signoff sim ... ra_gain` at all three corners | tt: gain 33.60 at code 5, untrimmed 41.27, linearity 1.00 LSB2, steps 10.2% to 19.4%. ss_cold: untrimmed 7.91, code 0 gives 34.66 but linearity 12.9 LSB2, not monotonic, `t_valid` 13.0 ns. ff_hot: untrimmed 93.7, trimmed 68.9, linearity 6.76 LSB2. |
| 7 | Segments at the 0.15 um minimum with long channels; base device 2.4 um (tt) | Gain 31.30 at code 6, untrimmed 35.40, linearity 0.87 LSB2, steps 3.89% to 7.27%. |
| 8 | Segments 4 to 7 lengthened to 0.74 to 0.76 um (tt, final) | The table above. |

## Planted fault

The patch of the trim-segment fault was rewritten against the new `ra_timer` with the same slip (the decode of segment 6 takes `trim0` where it needs `trim1`). Applied to a copy of the final tree, `signoff sim signoff/pemtrix.toml ra_gain --corner tt` gave `trim_step_min_pct` = -3.95, with `gain_code5` and `gain_code6` swapped (33.18 and 34.49).

## Comparator mode

`signoff sim signoff/pemtrix.toml ra_core_tran --corner tt` on the final cut gave the seven decisions right (`decision_errors` 0) and `valid` 0.62 ns after `clk_ra` in comparator mode (0.55 ns before). `done` no longer rises in comparator mode, because a 2 ns decision is shorter than the timer delay, so the bench now times `done` from the first rise after the amplifying edge. The same run held -95.5 mV for its residue of -0.3 LSB1, a gain of 11.3 against about 36 at code 4 in `ra_gain`. The cause is not found yet.

## Corners

The final cut does not hold a line at ss_cold or ff_hot. Runs: `signoff sim signoff/pemtrix.toml ra_gain --corner ss_cold` and `--corner ff_hot`, on a copy of the final tree.

| Figure | ss_cold | ff_hot |
|---|---|---|
| `gain` (trimmed), `trim_code` | 21.18, 0 | 91.48, 7 |
| `gain_untrimmed` | 7.34 | 90.34 |
| `gain_code0` to `gain_code7` | 21.70, 7.85, 7.61, 7.47, 7.34, 7.22, 7.09, 6.98 | 95.10, 94.91, 93.46, 92.01, 90.34, 88.62, 86.90, 85.29 |
| `linearity_lsb2`, `monotonic` | 8.27, 0 | 14.68, 1 |
| `trim_step_max_pct`, `trim_step_min_pct` | 63.85, 1.52 | 1.94, 0.20 |
| `t_done_ns`, `t_valid_ns` | 7.56, 11.49 | 4.29, 6.08 |

## What is not met

- The timer delay hardly moves with the corner (4.6 ns at tt, 4.3 ns at ff_hot and 7.6 ns at ss_cold), while a straight law needs about 3.3 ns at ff_hot and beyond 7.5 ns at ss_cold. ff_hot therefore holds a comparator-like law with a gain near 90, and ss_cold holds a gain near 7 at most codes and misses the 10 ns amplification budget (`valid` 11.5 ns after `clk_ra`). The delay after the trip must track the regeneration time constant, for example through a replica of the latch.
- The untrimmed gain at tt is 13% high, so the trim search ends at code 7.
- `ra_temp` has not been run on this cut.
- The residue held in `ra_core_tran` disagrees with `ra_gain` (above).

## Bench cost

`ra_gain` now runs 40 conversions for the code table (five span residues at each code) and eight more at the trimmed code. One run at tt took 4 min 39 s to 5 min 14 s of CPU, against about 3 minutes aimed at.
