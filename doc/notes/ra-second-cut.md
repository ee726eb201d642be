# Residue amplifier core, second cut

This round made the gain benches start from a supply ramp, made `ra_bias` settle within 20 ns of power-up, and took the precharge devices off the stage-2 DAC top plates. Every figure below comes from the schematic with estimated wire loads.

## Changes

| Block | Change | Note |
|---|---|---|
| `ra_bias` | Reference 4 uA, mirror master 0.5 um by 0.25 um, push PMOS with a detector and a MIM kick from vdd | power-up |
| `ra_latch` | Tail 20 um by 0.25 um, 54 fF decoupling, reset PMOS 4 um, one-finger 4 um output equalizer | power-up, DAC precharge |
| `s2_sample` | Precharge PMOS devices removed, 1.5 um equalizer across each DAC, switches 1.2 um and 2.4 um at the DACs, faster switch driver | DAC precharge |
| `ra_gain`, `ra_temp` | Supply ramp with `uic`, 20 ns hold, 24 ns a conversion, precharge time by corner, one deck for all eight codes | below |
| `ra_core_tran` | Supply ramp with `uic`, 21.5 ns hold, 2 ns from `amp` to `clk_ra`, `bias_settle_mv` | power-up |

The ports of `ra_core` and of its five blocks are unchanged.

## Benches

Each code now gets two conversions, at plus and minus 0.46 LSB1, all eight codes in one deck with the trim pins stepped between conversions. For a held residue with a cubic bow, the slope through plus and minus 0.46 LSB1 equals the least-squares slope over the five-point grid from -0.5 to +0.5 LSB1, because 0.46 squared is that grid's ratio of fourth to second moments. The trim search takes its three codes from the same table. The trimmed code then gets the grid (0, plus and minus 0.25 and 0.5 LSB1) and the over-range (plus and minus 0.625 and 0.75 LSB1) in a second deck, and `gain` is the least-squares slope over the grid. `linearity_lsb2` is now taken over plus or minus 0.5 LSB1, the span its limit is defined over, while `monotonic` still takes every point to plus or minus 0.75 LSB1. The first cut took the linearity over all points.

`ra_temp` runs the same eight-code deck at 27 C and then two conversions at the 27 C code at 0 and 70 C. At tt, `ra_gain` took about 150 s of CPU for 25 conversions.

The time from `amp` rising to `clk_ra` rising, in which the DAC top plates are precharged and equalized, is 2.0 ns at tt and ff_hot and 2.9 ns at ss_cold, a little under the `clk_ra` settling delay of `async_clock` at each corner (2.53, 2.13 and 3.63 ns in the clock note). With 2.0 ns at ss_cold, every conversion of the `ra_gain` run took the sign of the one before, the slope at code 7 came out negative and the bench stopped on the trim steps. A conversion now takes 24 ns, because at ss_cold with 20 ns the zero-residue conversion raised `valid` 12.3 ns after `clk_ra`, after `amp` had fallen, and the bench stopped there. The bench still stops whenever `done`, the switch opening and `valid` come out of order or after `amp` falls.

## Results

All runs are `signoff sim signoff/pemtrix.toml BENCH --corner CORNER` from the project root, on the schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `gain` (trimmed) | 35.18 | 34.78 | 33.82 |
| `gain_untrimmed` (code 4) | 31.30 | 28.24 | 21.65 |
| `gain_code0` .. `gain_code7` | 36.52, 34.58, 33.50, 32.44, 31.30, 30.62, 29.97, 29.27 | 33.29, 30.69, 29.69, 28.89, 28.24, 27.77, 27.35, 26.96 | 32.48, 29.67, 27.04, 24.52, 21.65, 19.83, 18.42, 17.15 |
| `trim_code` | 3 | 0 | 0 |
| `gain_trip`, `gain_hold` | 48.09, 35.99 | 57.66, 39.73 | 32.94, 34.05 |
| `linearity_lsb2` | 5.38 | 7.55 | 3.89 |
| `monotonic` | 1 | 0 | 0 |
| `trim_step_max_pct`, `trim_step_min_pct` | 5.31, 2.11 | 7.81, 1.40 | 11.73, 6.87 |
| `sign_errors` | 0 | 0 | 0 |
| `t_done_ns`, `t_valid_ns` | 4.14, 7.16 | 10.26, 12.84 | 2.57, 5.10 |
| `ra_temp`: `gain_27c`, `gain_0c`, `gain_70c` | 32.44, 33.95, 30.98 | 32.99, 33.29, 32.15 | 32.52, 35.18, 27.49 |
| `ra_temp`: `trim_code` | 3 | 0 | 2 |

At tt the gain at the 27 C code moves by +4.7% at 0 C and -4.5% at 70 C, inside the plus or minus 5% aimed at. At ff_hot it moves by +8.2% and -15.5%, and 70 C misses the row's 28.8. The first cut gave +4.7% and -14.2%. Most of the change came with the shorter mirror and the larger reference current of the bias, since nothing else in the gain path moved.

`ra_core_tran` (code 4, seven decisions on a 5.2 LSB1 input, then a residue of -0.3 LSB1, 2 ns from `amp` to `clk_ra` at every corner) gave these figures.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `decision_errors` | 0 | 0 | 0 |
| `t_valid_compare_ns` | 0.55 | 0.86 | 0.41 |
| `bias_settle_mv` | 0.69 | 5.14 | -0.06 |
| `held_mv` (both DACs) | -334.5 | -330.2 | -205.5 |
| `gain` at that point | 39.6 | 39.1 | 24.4 |
| `t_done_ns`, `t_valid_ns` | 3.52, 5.46 | 5.02, 7.59 | 2.14, 4.25 |
| `valid_after_open_ns` | 0.037 | 0.066 | 0.441 |

The planted fault still applies with `patch -p1` on a clean copy. On such a copy in /tmp, a plain run of `python3 -m pemtrix.ra_gain` with the tt header and the final cells gave `trim_step_min_pct` = -2.05, with `gain_code5` and `gain_code6` swapped (29.93 and 30.54).

## What fails, and why

- The held residue is not a line. In a plain `ra_gain` run at tt just before the latch equalizer went to one finger (linearity 9.04 LSB2 then), the grid held -0.30 V at zero, +0.38 and -0.39 V at plus and minus 0.25 LSB1 and +0.42 and -0.42 V at plus and minus 0.5 LSB1, so the amplifier behaves like a comparator whose output swing the timer sets. The timer fires only once the common mode has fallen by about a PMOS threshold, and the NMOS cross-coupled pair regenerates from the first moment, so small residues are amplified far more than 32. The trimmed `gain` (grid slope) therefore reads 35.2 at tt while the code slopes through plus and minus 0.46 LSB1 read 32.5, and the row on the trimmed gain fails there. The cure is to limit regeneration before the timer fires, for example a weaker or gated NMOS cross-coupled pair, or a timer that integrates the common-mode drop from the start. It is not done.
- At ss_cold the same effect is stronger. With zero residue the timer fired 10.3 ns after `clk_ra`, past the 10 ns amplification budget. We think the common mode stalls near the point where both PMOS cross-coupled devices conduct, so that the timer devices, at the same threshold, charge their node only slowly; this is not yet checked in a run. The untrimmed gain there is 28.24 (12% low, inside plus or minus 18%), but the steps reach 7.8% and the over-range is not monotonic.
- The result at ss_cold depends on the precharge time. Before the DAC equalizer went back in, a plain ngspice run at ss_cold (code 4, +0.46, -0.46 and +0.46 LSB1) with 2 ns held +0.404, +0.365 and +0.389 V, and with 4 ns +0.404, -0.377 and +0.373 V. A few millivolts left on the DACs decide the sign because the latch regenerates for so long before the timer fires.
- At ff_hot the untrimmed gain is 21.65, 32% below target (the first cut gave 46% below), and the steps reach 11.7%. Even code 0 gives only 32.48, so the trim has no margin there. The untrimmed spread is still outside plus or minus 18%.
- The load of `s2_sample` on each DAC top plate is 4.2 fF, above the 2 to 3 fF aimed at (see the DAC precharge note).
