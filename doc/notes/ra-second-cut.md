# Residue amplifier core, second cut

This round made the gain benches start from a supply ramp, made `ra_bias` settle within 20 ns of power-up, and took the precharge devices off the stage-2 DAC top plates. Every figure below comes from the schematic with estimated wire loads.

## Changes

| Block | Change | Note |
|---|---|---|
| `ra_bias` | Reference 4 uA, mirror master 0.5 um by 0.25 um, push PMOS with a detector and a MIM kick from vdd | power-up |
| `ra_latch` | Tail 20 um by 0.25 um, 54 fF decoupling, reset PMOS 4 um, one-finger 4 um output equalizer | power-up, DAC precharge |
| `s2_sample` | Precharge PMOS devices removed, 1.5 um equalizer across each DAC, switches 1.2 um and 2.4 um at the DACs, faster switch driver | DAC precharge |
| `ra_gain`, `ra_temp` | Supply ramp with `uic`, 20 ns hold, 2 ns from `amp` to `clk_ra`, one deck for all eight codes | below |
| `ra_core_tran` | Supply ramp with `uic`, 21.5 ns hold, 2 ns from `amp` to `clk_ra`, `bias_settle_mv` | power-up |

The ports of `ra_core` and of its five blocks are unchanged.

## Benches

Each code now gets two conversions, at plus and minus 0.46 LSB1, all eight codes in one deck with the trim pins stepped between conversions. For a held residue with a cubic bow, the slope through plus and minus 0.46 LSB1 equals the least-squares slope over the five-point grid from -0.5 to +0.5 LSB1, because 0.46 squared is that grid's ratio of fourth to second moments. The trim search takes its three codes from the same table. The trimmed code then gets the grid (0, plus and minus 0.25 and 0.5 LSB1) and the over-range (plus and minus 0.625 and 0.75 LSB1) in a second deck, and `gain` is the least-squares slope over the grid. `linearity_lsb2` is now taken over plus or minus 0.5 LSB1, as the specification defines it, while `monotonic` still takes every point to plus or minus 0.75 LSB1. The first cut took the linearity over all points.

`ra_temp` runs the same eight-code deck at 27 C and then two conversions at the 27 C code at 0 and 70 C. At tt, `ra_gain` took 130 s of CPU and `ra_temp` 112 s, with about 25 and 20 conversions.

## Results

All runs are `signoff sim signoff/pemtrix.toml BENCH --corner CORNER` from the project root, on the schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `gain` (trimmed) | 35.20 | SS_GAIN | 33.80 |
| `gain_untrimmed` (code 4) | 31.28 | SS_UNTRIM | 21.65 |
| `gain_code0` .. `gain_code7` | 36.51, 34.62, 33.49, 32.48, 31.28, 30.53, 29.96, 29.39 | SS_CODES | 32.50, 29.65, 27.07, 24.51, 21.65, 19.81, 18.41, 17.15 |
| `trim_code` | 3 | SS_TRIM | 0 |
| `gain_trip`, `gain_hold` | 48.12, 36.01 | SS_TRIPHOLD | 32.94, 34.04 |
| `linearity_lsb2` | 5.37 | SS_LIN | 3.87 |
| `monotonic` | 1 | SS_MONO | 0 |
| `trim_step_max_pct`, `trim_step_min_pct` | 5.18, 1.86 | SS_STEPS | 11.66, 6.87 |
| `sign_errors` | 0 | SS_SIGN | 0 |
| `t_done_ns`, `t_valid_ns` | 4.14, 7.16 | SS_TIMES | 2.57, 5.10 |
| `ra_temp`: `gain_27c`, `gain_0c`, `gain_70c` | 32.48, 33.96, 30.98 | 3.42, 30.98, 2.62 | FF_TEMP |
| `ra_temp`: `trim_code` | 3 | 0 | FF_TEMPCODE |

At tt the gain at the 27 C code moves by +4.6% at 0 C and -4.6% at 70 C, inside the plus or minus 5% aimed at. The first cut gave +4.7% and -14.2%. Most of the change came with the shorter mirror and the larger reference current of the bias, since nothing else in the gain path moved.

`ra_core_tran` at tt gave the seven decisions 1 0 0 1 0 1 1 (`decision_errors` 0), `valid` 0.55 ns after `clk_ra` in comparator mode, `bias_settle_mv` 0.69, a held residue of -334.5 mV on both DACs for -0.3 LSB1 (39.6 at that point of the curve), `done` 3.52 ns and `valid` 5.46 ns after `clk_ra`, and `valid` 0.037 ns after the switches open.

The planted fault still applies with `patch -p1` on a clean copy. On such a copy in /tmp, a plain run of `python3 -m pemtrix.ra_gain` with the tt header gave `trim_step_min_pct` = -2.19, with `gain_code5` and `gain_code6` swapped (29.94 and 30.60).

## What fails, and why

- The held residue is not a line. In a plain `ra_gain` run at tt just before the latch equalizer went to one finger (linearity 9.04 LSB2 then), the grid held -0.30 V at zero, +0.38 and -0.39 V at plus and minus 0.25 LSB1 and +0.42 and -0.42 V at plus and minus 0.5 LSB1, so the amplifier behaves like a comparator whose output swing the timer sets. The timer fires only once the common mode has fallen by about a PMOS threshold, and the NMOS cross-coupled pair regenerates from the first moment, so small residues are amplified far more than 32. The trimmed `gain` (grid slope) therefore reads 35.2 at tt while the code slopes through plus and minus 0.46 LSB1 read 32.5, and the row on the trimmed gain fails there. The cure is to limit regeneration before the timer fires, for example a weaker or gated NMOS cross-coupled pair, or a timer that integrates the common-mode drop from the start. It is not done.
- At ss_cold the same effect is much stronger. With zero residue the timer fired 5 to 10 ns after `clk_ra`, and every conversion took the sign of whatever small imbalance was left (the last residue on the DACs, or the numerical one), so the gains there are meaningless. A plain ngspice run at ss_cold with 4 ns from `amp` to `clk_ra` gave the right signs (+0.404, -0.377, +0.373 V for +0.46, -0.46, +0.46 LSB1 at code 4), but the `ra_gain` run with 3 ns stopped on a zero-residue conversion whose `valid` came 11.3 ns after `clk_ra`.
- At ff_hot the untrimmed gain is 21.65, 32% below target (the first cut gave 46% below), and the steps reach 11.7%. The untrimmed spread is still outside plus or minus 18%.
- The load of `s2_sample` on each DAC top plate is 4.2 fF, above the 2 to 3 fF aimed at (see the DAC precharge note).
