# Residue amplifier at the corners

The cells on this branch are unchanged from the straight-law cut at tt (see the note "Residue amplifier: a held law that is a line"). We found the two levers that bring ss_cold and ff_hot close to a gain of 32, but the best cut so far holds 1.27 LSB2 of linearity at tt against the 1 LSB2 limit, so it is recorded here and not committed. Every figure below comes from the schematic with estimated wire loads.

## Why the corners miss

We ran the landed core with `done` kept away from the stop path, so that the latch regenerates freely while the timer still fires, and read the time at which the held difference reaches a given gain. The runs are scratch `ra_bench` decks at code 4 by plain ngspice, at 1/16 and 1/4 LSB1.

| Corner | Gain 32 reached (ns after `clk_ra`) | `done` (ns) | Output common mode at gain 32 (V) |
|---|---|---|---|
| tt | 4.83, 4.89 | 4.57, 4.63 | 0.674 |
| ss_cold | 7.17, 9.35 | 7.17, 6.57 | 0.627, 0.587 |
| ff_hot | 3.30, 3.29 | 4.14, 4.17 | 0.795 |

At ss_cold the latch compresses as well as being slow: the larger residue needs 2 ns more to reach the same gain. The tail current is not the cause. A DC run of `ra_bias` with a forty-times tail held at 0.25 V gave 188 uA at tt, 158 uA at ss_cold and 208 uA at ff_hot. The waveforms show the cause instead. At ss_cold the outputs reach the PMOS turn-on near 0.63 V, where the cross-coupled NMOS devices have almost no gate drive above their sources, and the tail node falls to 20 mV by 7 ns, so the NMOS side of the latch is starved just when it should regenerate.

## Regeneration at ss_cold

Widening the cross-coupled NMOS pair is the lever. Widening the PMOS pair does nothing.

| Cross-coupled pair | Gain 32 at ss_cold (ns), 1/16 and 1/4 LSB1 | tt | ff_hot |
|---|---|---|---|
| landed (NMOS 2 um, PMOS 4 um) | 7.17, 9.35 | 4.83, 4.89 | 3.30, 3.29 |
| PMOS 10 um | 7.28, 8.86 | | |
| NMOS 4 um | 4.68, 5.28 | | |
| NMOS 6 um | 4.30, 4.48 | 3.50, 3.53 | 2.86, 2.88 |
| NMOS 6 um, PMOS 10 um | 4.40, 4.59 | | |

With 6 um the spread of the regeneration time over the corners falls from 2.8 to 1.5 to 1, and the ss_cold law hardly compresses. The cost is at tt. The wider pair turns off one side earlier at the full held swing, so the held law compresses more at plus and minus 0.5 LSB1 (see the width sweep below).

## Timer

The same free-running runs show what the timer must do. With the 6 um pair it must fire near a gain of 23 (the gain still grows by about 1.35 from `done` to the hold), which is about 3.3 ns at tt, 4.0 ns at ss_cold and 2.7 ns at ff_hot. The landed timer on the 6 um latch fired at 4.26, 6.4 and 3.95 ns. Shrinking the timer node MIM from 11 um to 7.5 um square moved all three corners together, because the charge on the node now builds from a common mode that falls at a rate set by the same latch.

Three other timers were tried and dropped:

- `cm` reset to vdd in place of `lvl`, with short timer devices (0.13 um, 2.4 um or 8 um wide) so that the timer turns on with the latch's PMOS pair. The capacitive average carried only 0.4 V of the latch's 0.65 V fall onto `cm` once the larger gate loaded it, and `done` came at 8.3 ns or never.
- A stronger `lvl` sink (0.5 um by 2 um), which gives the timer a current nearly fixed at the start. It fired at 1.2 ns at ff_hot and 1.7 ns at tt, long before regeneration.
- A balanced output inverter in place of the weak long NMOS, with the 7.5 um MIM. The gain at `done` was 13 to 15 at tt and ff_hot against 41 at ss_cold, worse than the high threshold.

## Attempts

Attempts 1 to 7 are scratch decks as above. Attempt 8 is `signoff sim signoff/pemtrix.toml ra_gain --corner tt` (and `ss_cold`, `ff_hot`) on a copy of the tree with the attempt's cells.

| Attempt | Change | Result |
|---|---|---|
| 1 | None, free-running growth and a DC run of `ra_bias` | The tables above. ss_cold is starved of NMOS drive, not of tail current. |
| 2 | Cross-coupled NMOS 6 um, PMOS 10 um, both, NMOS 4 um | The regeneration table above. |
| 3 | 6 um pair, `cm` reset to vdd, timer devices 0.13 um long, MIM 11 or 6 um | `done` never fired, or at 8.3 ns (gain over 600 at tt). |
| 4 | 6 um pair, MIM 7.5 um; with a stronger `lvl` sink; with a balanced inverter | Gain at `done` 18 to 19.5 (tt), 28 to 46 (ss_cold), 26 to 28 (ff_hot) for the first; the others as listed above. |
| 5 | 6 um pair, MIM 7.5 um, held law at code 4, five residues | Span slope 28.23, 32.42 and 41.49 at tt, ss_cold and ff_hot; linearity 1.77, 1.64 and 4.25 LSB2. |
| 6 | Same cells, residues 0, 0, +0.5, 0, -0.5, 0 LSB1 | The zero after plus or minus 0.5 LSB1 held 2.4 mV at tt, 3.4 mV at ff_hot and +104 and -90 mV at ss_cold (see below). |
| 7 | Pair width against MIM at tt, ten residues | 2.5 um and 10 um: 36.92, 1.40 LSB2. 3 um and 9 um: 32.91, 1.14 LSB2. 4 um and 8.5 um (six residues): 34.63, 1.59 LSB2. 3 um at ss_cold: 15.17, 4.07 LSB2, not monotonic. |
| 8 | 6 um pair, MIM 7.5 um, `ra_gain` at all three corners | The table below. |

## Best cut at the corners

The cut of attempt 8 against the committed cells. The committed column is from the straight-law note.

| Figure | tt | ss_cold | ff_hot | Committed tt | Committed ss_cold | Committed ff_hot |
|---|---|---|---|---|---|---|
| `gain`, `trim_code` | 32.02, 2 | 30.34, 0 | 40.14, 7 | 32.27, 7 | 21.18, 0 | 91.48, 7 |
| `gain_untrimmed` | 29.45 | 18.58 | 44.35 | 36.06 | 7.34 | 90.34 |
| `linearity_lsb2` | 1.27 | 4.93 | 2.03 | 0.93 | 8.27 | 14.68 |
| `monotonic` | 1 | 0 | 1 | 1 | 0 | 1 |
| `trim_step_min_pct`, `trim_step_max_pct` | 1.09, 3.48 | 1.63, 33.75 | 0.50, 4.06 | 3.65, 4.29 | 1.52, 63.85 | 0.20, 1.94 |
| `t_valid_ns` | 5.88 | 8.57 | 4.87 | 6.90 | 11.49 | 6.08 |

The untrimmed gains now lie within 18.6 to 44.3 (they were 7.3 to 90), and ss_cold meets the 10 ns amplification budget. The cut is not committed because tt holds 1.27 LSB2. The ss_cold column is also distorted by the two effects below, so its linearity and its code-0 step say little about the latch itself.

## Effects found at ss_cold

- The stage-1 top plates keep about a quarter of the previous conversion's difference. In attempt 6 at ss_cold the top plates held -12.0 mV for +0.5 LSB1, and -2.97 mV at the next zero input (tt and ff_hot keep under 1%). `ra_bench` tracks for 4 ns, while the converter acquires for longer, so the bench may overstate it. Because `ra_gain` orders its residues -0.5, +0.25, 0, -0.25, +0.5 LSB1, each point carries part of the one before, and the ss_cold law in `ra_gain` is not a measure of the latch alone.
- The timer's reset level drifts over the first conversions. `cm` before the fire fell from 0.633 V to 0.584 V over six conversions at ss_cold, and `done` moved from 4.76 to 3.94 ns. The `lvl` sink (0.15 um by 8 um) gives too little current at ss_cold to take back the charge that `cm` returns at each reset. Code 0 holds the first conversions of the `ra_gain` deck, which explains its 34% step.

## What is not met

- tt linearity with the wider pair. Every width from 2.5 um up held more than 1 LSB2 at tt near a gain of 32, so regeneration at ss_cold and the linear range at tt still conflict. The next step is to give the NMOS pair drive at ss_cold without narrowing its linear range, for example by less drop in the tail stack or a longer pair at the same drive.
- ff_hot stays about 25% high after the timer change (untrimmed 44.3), so the timer still fires late there, and the trim cannot reach 34.56.
- ss_cold needs the `lvl` drift fixed and the bench's residue memory explained before its law can be read.
- `ra_temp` was not run on any cut.

Comparator mode on the committed cells: `signoff sim signoff/pemtrix.toml ra_core_tran --corner tt` gave `decision_errors` 0 and `t_valid_compare_ns` 0.62, with a held gain of 11.3 as before.

## Bench tracking and the timer's reset level

Two effects distorted the ss_cold law. We mended both in a further cut, attempts 9 to 16 below, which is not in the tree: it moved the step from code 0 to code 1 at tt to 7.09%, over the 6% of the even-step row, and the held law at ff_hot stayed a comparator's. The next cut starts from it.

- `ra_bench` now tracks for 20 ns, the converter's shortest acquisition, with `amp` and `clk_ra` in the converter's order and the same precharge times. Each deck also starts with one warm-up conversion at zero that is not returned, because the first conversion after power-up finds the DACs precharged and fires up to 0.4 ns early.
- The timer's node `cm` is reset against its own PMOS diode and a sink of about 1 uA, through switches at the rails (a PMOS diode from `cm` joined to vdd and a long NMOS sink of about 1 uA joined to vss, each through a switch at its rail, the diode side only after a delayed copy of the clock falls, and the timer node reset by a wider device). The old reference `lvl` is gone.

With 20 ns of tracking the stage-1 top plates at ss_cold carry no visible part of the last conversion (0.00 mV of difference at the end of tracking after plus and minus 0.5 LSB1, against 12.4 mV held during that conversion). A smaller memory remains on the stage-2 side at every corner. The held residue at a zero input after plus 0.5 LSB1 was -1.7 mV at ss_cold (gain 9) and -14.5 mV at tt (gain 34.7) on the previous timer, and -7.2 mV after plus 0.25 LSB1 at tt on the new one, so about 3% of the last held residue comes back with the opposite sign. Its cause is not found. The DAC top plates are equalized only for the 2 to 2.9 ns of precharge, and the latch outputs have not recovered from the precharge dip at the fire (1.061 V against 1.08 V at ss_cold), which are the first things to check.

The runs 9 to 14 below are scratch `ra_bench` decks at code 4 by plain ngspice with 20 ns of tracking; 15 and 16 are `signoff sim signoff/pemtrix.toml ra_gain` at the corner named.

| Attempt | Change | Result |
|---|---|---|
| 9 | Committed cells, 20 ns of tracking, ss_cold, residues 0, 0, +0.5, 0, -0.5, 0 LSB1 | Top plates clear by the end of tracking. `done` 6.45, 6.01, 5.94, 5.92, 5.91 ns, and `cm` at the end of tracking 0.601 V falling to 0.578 V. `ra_gain` at tt on the committed cells: gain 32.47 at code 7, untrimmed 36.43, linearity 1.034 LSB2, steps 3.23% to 4.45%, 5 min 49 s of CPU. |
| 10 | `lvl` joined through a second PMOS on a delayed clock | `cm` still 35 to 45 mV above `lvl` after each reset, `done` 6.89 to 5.88 ns over eight conversions. |
| 11 | Transmission gates for both switches, diode and sink four times wider, 96 fF on `lvl` | `done` within 0.01 ns from the third conversion, but `cm` still 50 mV above the level after the reset and 4 mV above it 20 ns later. The switches pass a mid-rail level in weak inversion at ss_cold. |
| 12 | `cm` its own diode, switches at the rails, late join of the diode, wider reset of `x` (sink 0.3 um by 8 um) | `cm` at the end of tracking 0.5507 V in every conversion, `done` 5.53 ns from the second conversion on (5.14 ns on the first). Gain at tt fell to 19.3, since `cm` now reaches the level that the old reset never reached. |
| 13 | Sink 0.15 um by 8 um | tt: slope 47.3, linearity 2.15 LSB2. ss_cold: 12.9, 0.15 LSB2. |
| 14 | Sink 0.2 um by 8 um | tt: slope 33.5, linearity 0.99 LSB2 (six residues). ff_hot: 76.6, 8.55 LSB2. |
| 15 | Attempt 14 in `cells`, `ra_gain` at tt, ss_cold, without the warm-up conversion | tt: 32.05 at code 6, linearity 1.015 LSB2, and `gain_code0` 40.82 below `gain_code1` 41.15. The first conversion after power-up fires early, which lowered code 0. ss_cold in the table below (the warm-up does not touch its later codes). |
| 16 | Warm-up conversion in `ra_bench`, `ra_gain` at tt and ff_hot | The table below. |

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `gain`, `trim_code` | 32.07, 6 | 12.41, 0 | 74.90, 7 |
| `gain_untrimmed` | 35.20 | 10.90 | 77.96 |
| `gain_code0` to `gain_code7` | 44.29, 41.15, 39.05, 37.12, 35.20, 33.37, 31.74, 30.31 | 12.38, 11.82, 11.49, 11.21, 10.90, 10.64, 10.37, 10.15 | 88.02, 84.60, 82.43, 80.29, 77.96, 75.62, 73.34, 71.22 |
| `linearity_lsb2`, `monotonic` | 0.99, 1 | 0.19, 1 | 8.42, 1 |
| `trim_step_min_pct`, `trim_step_max_pct` | 4.49, 7.09 | 2.09, 4.52 | 2.57, 3.89 |
| `t_done_ns`, `t_valid_ns` | 4.59, 6.97 | 6.90, 11.67 | 3.90, 5.75 |

The ss_cold column comes from attempt 15, without the warm-up conversion. At ss_cold the law is now straight and monotonic, and at ff_hot it stays a comparator-like law, so the corner spread of the gain (10.9 to 78 untrimmed) is the latch's and the timer's own, no longer the bench's. The step from code 0 to code 1 at tt is 7.09% with the warm-up and 0.8% in the wrong direction without it, so the first code block of the deck still differs from the others. Its cause is not found.

## What is still not met

- The held law at ss_cold and ff_hot, which is the next step. The timer delay must track the regeneration time constant, and the latch must regenerate at ss_cold without compressing at tt.
- The code-0 trim step at tt (7.09% against 6%).
- `ra_temp` was not run on this cut.
- `signoff sim signoff/pemtrix.toml ra_core_tran --corner tt` on this cut gave the seven decisions right (`decision_errors` 0, printed as 3e-7) and `t_valid_compare_ns` 0.62, but held -72.9 mV for -0.3 LSB1, a gain of 8.6 with `done` at 4.25 ns (11.3 on the previous timer). The amplification there follows the last comparator decision by about 2.5 ns, so `cm` may not be back at its level, or the late join of the diode may still be open at the fire. This must be read from the waveforms before the next cut.
