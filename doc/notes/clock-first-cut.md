# Asynchronous clock, first cut

`async_clock` makes the two sampling clocks from the bench clock and the two self-timed comparator clocks from the enables and the valid signals. It uses no bias from outside. All figures below come from schematic runs.

## Sampling clocks

`sample_early` is `clk` through two inverters. `sample` is the OR of `clk` and a copy of `clk` delayed by two inverters of 0.3 um length, followed by two buffer inverters. Both rise together with `clk`, and `sample` falls about 0.2 ns after `sample_early`. The last inverter of each is 1 um by 2 um for the inputs of the stage-1 switch drivers.

## Comparator clocks

Each comparator clock is `go = en & !valid` followed by a settling delay on the rising edge only.

- A 0.15 um by 5.4 um NMOS discharges a 6.3 fF MIM node while `go` is high, and an inverter detects it. `clk_ra` or `clk_s2` is `go` AND the detector's output, so it rises one settling delay after `go` and falls one gate after `go` falls.
- A 0.6 um PMOS restores the node as soon as `go` falls. `t_refire` below is within 0.06 ns of `t_fire`, so the node is fully restored between firings.
- `valid_s2` is the AND of `valid_a`, `valid_b` and `valid_i`, and it also drives the stage-2 clock.

The timing node is a MIM capacitor so that the delay follows the MIM corner, as the settling of the DACs does.

## Results

`async_clock_tran` drives `clk`, `en_ra` and `en_s2` through source resistors and closes both loops through real comparators. An `s2_comp` with 10 mV of input through 1 kohm stands in for the residue amplifier latch on `clk_ra`, and two `s2_comp` and an `s2_interp` run on `clk_s2`. 10 fF MIM capacitors stand in for the stage-1 switch drivers on `sample` and `sample_early`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `t_fire_ra_ns` (`en_ra` to `clk_ra`) | 2.57 | 3.68 | 2.16 |
| `t_refire_ra_ns` (`valid_ra` falling to `clk_ra`) | 2.53 | 3.63 | 2.13 |
| `t_reset_ra_ns` (`valid_ra` to `clk_ra` falling) | 0.25 | 0.39 | 0.18 |
| `t_eight_ra_ns` (eight firings, latch stand-in) | 28.9 | 44.4 | 23.4 |
| `t_fire_s2_ns` | 2.62 | 3.71 | 2.21 |
| `t_refire_s2_ns` | 2.60 | 3.70 | 2.20 |
| `t_reset_s2_ns` (`valid_s2` to `clk_s2` falling) | 0.35 | 0.55 | 0.25 |
| `t_three_s2_ns` (three firings of stage 2) | 11.7 | 17.9 | 9.4 |
| `sample_skew_ns` | 0.21 | 0.31 | 0.17 |
| `valid_ra_pulse_ns` | 0.43 | 0.73 | 0.30 |
| `valid_s2_pulse_ns` | 0.62 | 1.00 | 0.43 |

Both clocks stay low after the enables fall (`clk_ra_disabled_v` and `clk_s2_disabled_v` below 4 uV). The runs were made with `signoff sim signoff/pemtrix.toml async_clock_tran --corner tt` (and `ss_cold`, `ff_hot`).

## Open items

- Eight stage-1 firings take 44.4 ns at ss_cold with the stand-in latch, against 40 ns in the budget. The settling delay alone is 3.63 ns of each 5.5 ns firing there, so the real latch must decide in about 1 ns at ss_cold, or the delay must come down if the stage-1 DAC settles sooner than assumed.
- The sequencer needs `valid` pulses of at least 0.4 ns at its slow corner. The pulses above meet that at ss_cold, but `valid_ra` is 0.30 ns at ff_hot with the stand-in latch.
- The settling delay is 1.43 times longer at ss_cold than at tt. Most of that is the starved NMOS, and a factor of 1.1 is the MIM corner.
