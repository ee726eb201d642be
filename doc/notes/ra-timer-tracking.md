# Residue amplifier: a replica timer

`ra_timer` is now a quarter-size copy of `ra_latch` with a built-in imbalance. It fires with the latch, and `done` rises when the replica has decided. If the replica integrates and regenerates as the latch does, the latch's gain at that instant is the replica's detection level over its imbalance, whatever the regeneration time constant. The trim changes the imbalance. The cut tracks the corners about four times better than the common-mode timer, meets every `ra_gain` row at tt, and still misses the gain at ss_cold and ff_hot. Every figure below comes from the schematic with estimated wire loads.

## Design

- The replica has the latch's devices at a quarter of their width: tail on `bias`, two tail switches, input pair, both cross-coupled pairs, header and reset. Its outputs `fp` and `fm` carry a quarter of the latch's output load as MIMs (about 150 fF a side).
- `amp` drives the replica's second tail switch in the place of `stop`. With `amp` low the replica draws no current, so `done` stays low through the comparator decisions.
- Each replica side takes one half-width input device on `inp` and one on `inm`. The replica sees the input common mode and no residue, and both top plates carry the same added load.
- A fixed MIM on `fm` (4.1 um square) and the trim segments are the imbalance, so `fp` always falls first.
- The detector is an inverter on `fp` whose PMOS source is `fm`. It switches on the difference of the outputs, not on their common mode. A twin on the other side keeps the two outputs' load equal. Two inverters then drive `done`.
- Trim segment k (a 1.14 um square MIM from `fm` to a PMOS switch to vdd) is joined for code >= k. The trim decode is the previous one, unchanged. A higher code adds imbalance and lowers the gain.
- `ra_core` passes `inp`, `inm`, `amp` and `bias` to the timer in place of the latch outputs. Its own ports are unchanged. The latch outputs lose the timer's two 19 fF coupling MIMs.
- The `lvl` reference and its sink are gone. The replica draws current only while it fires. We estimate about 2 uW at 5 MS/s from its switched capacitance, which was not measured.

| `ra_timer` port | Use |
|---|---|
| `inp`, `inm` | latch inputs (stage-1 top plates), input common mode of the replica |
| `clk` | `clk_ra` |
| `amp` | enables the replica tail |
| `bias` | tail bias from `ra_bias` |
| `trim0` to `trim2` | trim code |
| `done` | high once the replica has decided |
| `vdd`, `vss` | supplies |

## Devices of `ra_timer`

| Group | Devices |
|---|---|
| Replica tail | NMOS 5/0.25 on `bias`; NMOS 4/0.13 on `amp`; NMOS 4/0.13 on `clk` |
| Replica input pair | four NMOS 1/0.2, one on `inp` and one on `inm` for each side |
| Cross-coupled pairs | two NMOS 0.5/0.13; two PMOS 1/0.13 |
| Header | PMOS 2/0.13, gate on vss |
| Reset | three PMOS 1/0.13 (two to vdd, one across the outputs); two PMOS 0.25/0.13 on the pair's drains |
| Load and imbalance | two MIMs 9.5 um square; one MIM 4.1 um square on `fm` |
| Trim segments | seven MIMs 1.14 um square on `fm`, each with a PMOS switch 0.3/0.13 to vdd |
| Detector and buffer | NMOS 0.3/0.13 and PMOS 1/0.13 with the PMOS source on the other output, twice; inverters 0.3/0.6 and 0.6/1.2 |
| Trim decode | unchanged, 34 MOS |
| Wire loads | 1 fF on each replica output, 2 fF on each input |

That is 25 MOS in the replica, detector and buffer, 7 MOS and 7 MIMs in the trim segments, 3 further MIMs and the 34 MOS of the decode. Widths and lengths are in um, all devices are single-finger.

## Results

Runs: `signoff sim signoff/pemtrix.toml ra_gain --corner tt`, `--corner ss_cold` and `--corner ff_hot` on this cut, with the block bench tracking for 20 ns (see below). The previous timer's ss_cold column is `signoff sim signoff/pemtrix.toml ra_gain --corner ss_cold` on the previous cells and bench.

| Figure | tt | ss_cold | ff_hot | Previous timer, ss_cold |
|---|---|---|---|---|
| `gain`, `trim_code` | 31.76, 2 | 20.21, 0 | 39.67, 7 | 14.71, 0 |
| `gain_untrimmed` | 29.24 | 17.46 | 41.55 | 8.88 |
| `gain_code0` to `gain_code7` | 34.10, 32.70, 31.42, 30.30, 29.24, 28.30, 27.45, 26.62 | 20.10, 19.32, 18.63, 18.02, 17.46, 16.96, 16.50, 16.10 | 45.93, 44.72, 43.60, 42.53, 41.55, 40.61, 39.81, 39.03 | 14.27, 9.57 to 8.43 |
| `linearity_lsb2`, `monotonic` | 0.83, 1 | 0.28, 1 | 1.65, 1 | 11.55, 0 |
| `trim_step_min_pct`, `trim_step_max_pct` | 3.00, 4.11 | 2.41, 3.86 | 1.96, 2.64 | 1.55, 32.94 |
| `gain_trip`, `gain_hold` | 24.37, 31.85 | 16.30, 20.21 | 29.73, 39.85 | 11.94, 14.71 |
| `t_done_ns`, `t_valid_ns` | 4.55, 6.86 | 7.59, 11.71 | 3.24, 5.17 | 7.74, 10.69 |

The untrimmed gain now spans 17.5 to 41.6 over the corners, a ratio of 2.4, where the previous timer spanned 8.9 to 80.7. At tt every `ra_gain` row is met. The laws at ss_cold and tt are straight, and ss_cold is monotonic again. ff_hot holds 1.65 LSB2, because at 39.7 the held span reaches about 0.65 V differential, where the cross-coupled pairs compress. The trim steps fall from 4% at tt to 3% at ss_cold and 2% at ff_hot, so the trim range is narrower where it is needed most.

`signoff sim signoff/pemtrix.toml ra_temp --corner tt` found code 2 at 27 C and gave 31.42 at 27 C, 31.96 at 0 C (+1.7%) and 29.79 at 70 C (-5.2%), so both temperature rows are met at tt. The previous timer gave 27.21 and 42.10 with its 27 C code.

`signoff sim signoff/pemtrix.toml ra_core_tran --corner tt` on this cut gave the seven decisions right (`decision_errors` 0, printed as 3e-7), `t_valid_compare_ns` 0.557 (0.620 on the previous cells, because the latch outputs lost the timer's coupling MIMs), `bias_settle_mv` 1.66, `valid_after_open_ns` 0.308, `t_done_ns` 4.31 and a held -81.95 mV for -0.3 LSB1 (gain 9.71).

## Why the corners still miss

The free-running trajectories of the scratch runs (attempts 4 and 7) show two causes.

- A capacitive imbalance is a fixed current imbalance. Its input-referred value is that imbalance divided by the gm/ID of the input pair, while the latch amplifies a fixed voltage. The latch's integration gain for each volt of common-mode fall was 4.9, 7.8 and 11 /V at ss_cold, tt and ff_hot (2 ns after the fire), so the held gain follows that ratio. At ss_cold the tail node falls into the triode region (see the note on the residue amplifier at the corners), which lowers the pair's gm/ID there. A replica driven by a true input voltage would follow it. An ideal 15 mV source at the replica inputs (attempt 5, scratch only) moved ss_cold from 0.58 to 0.72 of tt.
- Everything between the replica's decision and the latch's stop is gate delay, which changes by about a factor of two over the corners, while the regeneration time constant changes from 0.6 ns (ff_hot) to 2.6 ns (ss_cold). The held residue grows by 31%, 24% and 34% after `done` at tt, ss_cold and ff_hot (`gain_hold` over `gain_trip`).

The next step is an imbalance that is a voltage at the replica's input gates. We did not find one that needs no reference from outside `ra_core` within this cut. A capacitive kick from `clk_ra` needs a gate node of about 160 fF for a 2 fF MIM, and a reset of the replica gates to the top plates lets the residue in.

## The block bench at ss_cold

`ra_bench` tracked the stage-1 array for 4 ns. At ss_cold the bottom plates do not settle in that time, and the top plates carried a fifth of the residue, with an offset that changed from one conversion to the next. Every ss_cold gain of `ra_gain` and `ra_temp` before this cut was read against a residue that the latch never saw. The bench now tracks for 20 ns, the converter's shortest acquisition, and the other times of a conversion move with it.

| Tracking (ss_cold, previous cells, code 4) | Top plates for -0.25, +0.25, +0.5 LSB1 (mV) |
|---|---|
| 4 ns | -2.60, +0.43, +6.35 |
| 12 ns | -5.87, +6.09, +12.32 |
| 20 ns | -6.19, +6.20, +12.40 |

`ra_core_tran` has the same flaw at tt. It tracks for 2.5 ns, and the top plates carried -2.48 mV at the amplifying fire, against about -7.3 mV for -0.3 LSB1 (scratch copy of its deck with one more measurement). Its held -81.95 mV is a gain of about 33 against the top plates, close to `ra_gain` at code 4. This explains the low held gain of that bench that earlier notes left open. The deck is not changed in this cut.

## Attempts

Attempts 1 to 10 are scratch `ra_bench` decks at code 4 by plain ngspice, with residues of -0.25 and +0.25 LSB1 (a two-point slope, for comparison only). Attempts 1 to 3 track for 4 ns, the rest for 20 ns. The gains are given as tt, ss_cold, ff_hot.

| Attempt | Change | Result |
|---|---|---|
| 1 | Previous cells, waveforms of the stop path | `done` to `stop_b` 0.165, 0.27 and 0.12 ns. The held residue grows by 1.40, 1.2 and 1.5 after `done`. Regeneration time constant about 1.0, 2.7 and 0.55 ns. |
| 2 | Replica, 24 fF fixed imbalance and 10 fF of segments at code 4, one inverter on `fp` | 24.6, 5.8, 47.9. The ss_cold top plates carried about a fifth of the residue (next attempt). |
| 3 | Previous cells at ss_cold, tracking of 4, 12 and 20 ns | The bench table above. Cause: the bottom plates do not settle in 4 ns at ss_cold. Fix: 20 ns of tracking in `ra_bench`. |
| 4 | Attempt 2 with 20 ns of tracking | 25.0, 14.4, 48.0. The replica regenerates more slowly than the latch at ff_hot, and its imbalance is a current, not a voltage. |
| 5 | Ideal 15 mV source on the replica inputs in place of the capacitive imbalance (scratch only) | 49.3, 35.7, 71.7. A voltage imbalance follows ss_cold better, and the detection level still moves with the corner. |
| 6 | Attempt 5 with the detector on the difference of the outputs | 76.2 at tt and 80.2 at ff_hot, but `done` at 11 ns at ss_cold, after the bench's window. |
| 7 | Capacitive imbalance of attempt 2 with the difference detector | 31.9, 18.3, 49.4. |
| 8 | Imbalance in the replica's cross-coupled NMOS (0.65 against 0.5 um) in place of the MIMs | 32.3, 15.2, 58.7. Worse at both corners. |
| 9 | Difference detector as an NMOS from `fp` to a precharged node, one inverter less | 36.9, 19.4, 53.6. The same spread as attempt 7, with a dynamic node, so attempt 7 is kept. |
| 10 | Fixed MIM 4.1 um, segments 1.14 um, codes 0, 4 and 7 | tt 38.6, 32.6, 29.5; ss_cold 21.4, 18.6, 17.2; ff_hot 57.1, 50.3, 46.5. |
| 11 | Attempt 10 in `cells`, `ra_gain` at the three corners | The results table above. |

## What is not met

- The trimmed gain at ss_cold (20.2) and ff_hot (39.7), and the untrimmed gain there (17.5 and 41.6) against the plus or minus 18% of the trim range.
- The linearity at ff_hot (1.65 LSB2), which follows the high gain.
- The specification's rows are for the extracted core. No layout of this timer exists yet.
- `ra_temp` was run at tt only, and `ra_gain` was not run at 1.08 or 1.32 V. `mode_offset`, `held_residue` and the whole-circuit benches were not run on this cut.
- The planted trim fault was rewritten for this timer (the same slip in the decode of segment 6) and applies to the tree, but its fault run was not made.
