# Residue amplifier core, first cut

The figures of the second cut are in the second-cut note. This note keeps those of the first.

`ra_core` groups five blocks: the strong-arm latch `ra_latch`, its tail reference `ra_bias`, the dynamic timer `ra_timer`, the stage-2 switches and their driver `s2_sample`, and the decision latch `ra_decision`. This note records how the first cut works and what it gives at tt. Every figure below comes from the schematic with estimated wire loads.

## Design

- The latch has an NMOS input pair (8 um, L = 0.2 um) on the stage-1 top plates, a tail of three NMOS devices in series (clock switch, stop switch and a 60 um by 1 um mirror of `ra_bias`, 160 uA at tt), NMOS and PMOS cross-coupled pairs, a PMOS header and PMOS reset on the outputs and on the input pair's drains. The tail gate is decoupled by a 300 fF MIM.
- The timer charges an internal node through PMOS devices gated by `outp` and `outm`, a base pair plus seven thermometer segments decoded from `trim2..trim0` inside the block. Code 4 is the untrimmed setting. The node is reset low while `clk_ra` is low, carries a 3.4 fF MIM, and drives a high-threshold inverter and a buffer that give `done`.
- In `s2_sample`, `done` reaches the tail stop switch through one NAND gate (`stop_b`), and the header follows one inverter later. A chain of four long-channel inverters then sets a latch that opens the four CMOS switches to the DACs and keeps them open until `amp` falls. The stop is released only after both halves of every switch are off, so the latch then regenerates fully and gives the sign.
- The DAC top plates are precharged to vdd and equalised while `amp` is high and `clk_ra` is low, in parallel with the latch reset.
- `ra_decision` is a NOR set-reset latch on the latch outputs. Its inputs switch near a third of vdd, so `dec` and `valid` rise only when one output is low and the other high. `valid` is held low while the stage-2 switches are closed.

## Internal ports

| Block | Ports, in order |
|---|---|
| `ra_latch` | `inp inm clk stop stop_b outp outm bias vdd vss` |
| `ra_bias` | `bias vdd vss` |
| `ra_timer` | `outp outm clk trim0 trim1 trim2 done vdd vss` |
| `s2_sample` | `inp inm clk amp done stop stop_b closed outp_a outm_a outp_b outm_b vdd vss` |
| `ra_decision` | `outp outm closed dec valid vdd vss` |

`ra_core` keeps the ports of the block table. `closed` is high while the stage-2 switches conduct in amplifier mode.

## Benches

`ra_gain` runs `ra_core` on the real stage-1 array (50 ohm source, `ctl` all 0, so VDAC = 0) with both `s2_dac` instances, comparators A and B and the interpolator on its outputs, at the corner's vdd and temperature. Each deck is a train of conversions at one trim code, 20 ns apart, after a 2 ns hold that charges the bootstrap of the stage-1 top-plate reset. Each code gets four residues (plus and minus 0.25 and 0.5 LSB1), whose least-squares slope equals that of the five-point grid over plus or minus 0.5 LSB1, and the trim search of `pemtrix/trim.py` takes three of these codes. The trimmed code adds the centre and plus and minus 0.625 and 0.75 LSB1 for linearity and monotonicity. `ra_temp` searches the code at 27 C in the same way and measures it at 0 and 70 C. `ra_core_tran` makes seven comparator decisions on a 5.2 LSB1 input, with the bench stepping the DAC as the sequencer would, and then amplifies the final residue of -0.3 LSB1.

## Results

| Figure | tt | ff_hot | ss_cold |
|---|---|---|---|
| `gain` (trimmed) | 31.66 | 29.23 | no result |
| `gain_untrimmed` (code 4) | 31.66 | 17.32 | no result |
| `gain_code0` .. `gain_code7` | 38.68, 36.81, 35.03, 33.36, 31.66, 30.48, 29.48, 28.51 | 29.23, 26.07, 23.02, 20.14, 17.32, 15.66, 14.39, 13.32 | |
| `trim_code` | 4 | 0 | |
| `gain_trip` | 35.98 | 24.48 | |
| `gain_hold` | 32.45 | 29.38 | |
| `linearity_lsb2` | 5.97 | 3.72 | |
| `monotonic` | 1 | 1 | |
| `trim_step_max_pct` | 5.10 | 14.0 | |
| `trim_step_min_pct` | 3.28 | 7.45 | |
| `t_done_ns`, `t_valid_ns` (slowest conversion) | 4.53, 7.06 | 2.98, 5.24 | |

The figures come from `signoff sim signoff/pemtrix.toml ra_gain --corner tt` and `--corner ff_hot`, run from the project root on the schematic. At tt the bench took 3 min 4 s to 4 min 13 s of CPU, depending on the load of the machine. At ss_cold the operating point of the code-1 deck failed ("Transient op failed, timestep too small", trouble with node vinp), so that corner gives no figures yet.

`signoff sim signoff/pemtrix.toml ra_temp --corner tt` found code 4 at 27 C and gave 31.66 at 27 C, 33.13 at 0 C (+4.7%) and 27.16 at 70 C (-14.2%).

`signoff sim signoff/pemtrix.toml ra_core_tran --corner tt` gave the seven decisions 1 0 0 1 0 1 1 as expected (`decision_errors` 0), `valid` 0.52 ns after `clk_ra` in comparator mode, a held residue of -347.8 mV on both DACs for -0.3 LSB1 (a gain of 41.2 at that point of the curve), `done` 3.96 ns and `valid` 5.91 ns after `clk_ra`, and `valid` 0.04 ns after the switch-open signal falls.

## Planted fault

`tests/faults/ra_trim_segment_bit.patch` wires the decode of trim segment 6 to `trim0` instead of `trim1`. On a copy in /tmp, `ra_gain` at tt then printed `trim_step_min_pct` = -3.38 (against 3.28) and `trim_step_max_pct` = 6.89 (against 5.10), with `gain_code5` and `gain_code6` swapped. The trimmed gain (31.66) and the trim code (4) did not move, so only a row on the trim steps catches this fault.

## Open items

- Linearity misses by a factor of six at tt (5.97 LSB2 against 1 LSB2). The held residue is compressive because the timer fires on the faster output, as described in the compression note.
- Over temperature the gain falls 14% from 27 to 70 C at tt, against a target of 5%.
- At ff_hot the untrimmed gain is 17.3 (-46%) and the steps reach 14%, so the untrimmed spread is far outside plus or minus 18%. The ss_cold run does not reach a result.
- `s2_sample` adds about 6 fF of precharge and switch junctions to each DAC top plate, more than the 2 fF the stage-2 DAC unit was sized for.
- The stage-1 top plates reach only about 0.85 V of the 0.9 V reference in the 4 ns of tracking at ss_cold.
