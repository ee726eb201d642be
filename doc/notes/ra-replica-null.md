# Residue amplifier: nulling the replica's own offset (study)

This study adds an offset null to a copy of the present `ra_timer` replica. The copy (`replica_study` in `study/replica_null/replica_null.sp`, with its drivers beside it; the runs write into `build/study/replica_null/`) keeps every replica device, its 9.5 um load MIMs and its detector as load. Its imbalance MIM, trim segments and decode are removed. Its four input devices are split onto two gate nodes, `gp` for the two on `sm` and `gm` for the two on `sp`, so `gp` above `gm` makes `fp` end high. `cells/` is unchanged. Every figure is from the schematic with estimated wire loads (1 fF on each output, 3 fF on each gate, 2 fF on each fine sub-node), with `ra_bias`, the latch's tail gate and its 54 fF decoupling MIM on `bias`, and the gates' common mode at 0.877 V (the stage-1 top plates at the amplifying fire in the `ra_temp` tt log).

## Actuator

Each gate node carries a hold MIM (21.65 um square), a CMOS reset switch to its reset level, six V_eq units held at vss during the null, and ten groups of 1.14 um MIM units. Six coarse groups (19, 10, 5, 3, 2 and 1 units) sit on the gate node. Four fine groups (7, 4, 2 and 1 units) sit on a sub-node joined to the gate by one 1.23 um bridge MIM, so a fine unit is worth about 1/14 of a coarse unit.

Every group has one bank on each gate node, and the bank driver is an inverter. The sequencer presets the bottom plates while reset is high and moves the two banks of a group in opposite directions at the step, which gives each group three states:

| Group state | `gp` bank | `gm` bank | Differential step |
|---|---|---|---|
| +1 | vss to vdd | vdd to vss | +w |
| 0 | stays at vss | stays at vss | 0 |
| -1 | vdd to vss | vss to vdd | -w |

The gates' common mode therefore does not move with the null code, and each group's weight is twice its charge on one node.

- The range was sized for 4 sigma of the worst figure of the driven-gate runs (ss_cold, 56.8 mV), that is 227 mV at 1.08 V.
- The smallest group must stay at or under 0.5 mV at ff_hot (1.32 V), where the weights are largest because they scale with vdd.
- Each group is at most the sum of all smaller groups plus the smallest one, so the search has no holes. The fine groups together reach 15/14 of one coarse unit, and the top coarse groups (19 against 10 + 5 + 3 + 2 + 1 + 1.07) carry about one step of redundancy.
- The bridge is sized for a 2 fF estimate of the sub-node's own parasitic. More parasitic lowers the fine weights and widens the overlap, never opening a hole.
- V_eq from six units a side is 35 mV at 1.08 V, above the 30 mV asked at code 0.

Weights measured with the replica idle (`python3 study/replica_null/null_search.py --weights`, nominal dies):

| Corner | c19 | c10 | c5 | c3 | c2 | c1 | f7 | f4 | f2 | f1 | Range (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 119.52 | 62.90 | 31.45 | 18.87 | 12.58 | 6.290 | 3.165 | 1.808 | 0.904 | 0.452 | 258 |
| ss_cold | 106.94 | 56.29 | 28.15 | 16.89 | 11.26 | 5.629 | 2.847 | 1.627 | 0.814 | 0.407 | 231 |
| ff_hot | 132.38 | 69.67 | 34.84 | 20.90 | 13.94 | 6.967 | 3.483 | 1.990 | 0.995 | 0.498 | 286 |

## Search

A fire opens the reset switches at 1.0 ns, steps the bottom plates at 1.5 ns and raises `clk` at 2.0 ns. The fire lasts 20, 25 and 15 ns at tt, ss_cold and ff_hot, after which the driver reads the sign of `fp - fm`. The search starts at code 0 and takes the groups from the largest down. Each fire moves one group against the decision, so the search ends after exactly ten fires. The driver (`study/replica_null/null_search.py`) keeps one ngspice session per die and runs each fire as a transient from the operating point. After the search it finds the input at which the nulled replica decides neither way by an eight-step bisection over plus or minus 6 mV with the code held and no noise. That input is the residual.

ngspice's devices are silent in transient, so every fire adds a seeded random input, drawn from the replica's `.noise` estimate above 1 MHz.

## Results

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Offset, gates driven (mV): mean, sigma | -3.74, 29.21 | -8.27, 56.84 | -2.00, 18.69 | run, `python3 study/replica_null/replica_offset.py`, seeds 1 to 30 |
| Offset, gates on the hold nodes (mV): mean, sigma | -4.03, 29.99 | -10.33, 63.20 | -2.08, 18.77 | run, residual plus the code's nominal weights, from the search run |
| Hold-node offset less driven offset (mV): mean, sigma | -0.30, 1.19 | -2.05, 8.73 | -0.08, 0.27 | same runs |
| Actuator range against 4 sigma of the hold-node offset | 2.15 | 0.91 | 3.81 | ratio |
| Input-referred noise above 1 MHz (mV rms) | 0.533 | 1.217 | 0.346 | estimate, `python3 study/replica_null/replica_noise.py` |
| Input-referred noise, 1 kHz to 1 MHz (mV rms) | 0.244 | 0.740 | 0.117 | same estimate |
| Integration window (ns) | 1.77 | 2.69 | 1.30 | run, same script, outputs 0.25 V below vdd |
| Residual after the null with noise (mV): mean, sigma, worst | 0.103, 0.739, -1.57 | -0.066, 0.969, 2.18 | 0.206, 0.613, 1.57 | run, `python3 study/replica_null/null_search.py --noise-mv 0.533 1.217 0.346`, seeds 1 to 30 |
| Residual without noise, seeds 1 to 10 (mV): mean, sigma, worst | | | 0.084, 0.309, 0.492 | run, `python3 study/replica_null/null_search.py --corners ff_hot --noise-mv 0 --seeds 1 ... 10` |
| Residual over 400 power-ups of each die (mV rms) | 0.603 | 1.210 | 0.443 | model, `python3 study/replica_null/null_model.py` |
| Spread between power-ups of one die (mV rms) | 0.602 | 1.209 | 0.442 | same model |
| Fires | 10 | 10 | 10 | |

The noise figure holds the outputs at 0.05 to 0.25 V below vdd with `clk` high, averages the differential output current density and the transconductance over those drops, and weights their ratio by the sinc squared of the integration window. It depends on where the window is taken to end, and a change from 0.15 to 0.25 V moves it by tens of percent. The band from 1 kHz to 1 MHz is slow against a search and counts as a different offset at each power-up. Over seconds between power-ups it is about 1.4 times the figure above, which the model leaves out.

## What is not met

- **Residual sigma.** The residual is 0.74, 0.97 and 0.61 mV of sigma at tt, ss_cold and ff_hot against 0.5 mV. Without noise it is 0.31 mV at ff_hot, as expected for a search that ends within plus or minus the smallest group. The rest is the replica's own noise, and at ss_cold the band below 1 MHz alone (0.74 mV) is over the target. More fires cannot remove the slow part, so the replica must become quieter. That means a larger output load at a matching tail, or a replica larger than a quarter.
- **Averaged last step.** Range, step and ten fires leave no fire for averaging. Ten groups at a ratio of about 1.9 are needed for 231 mV at 0.407 mV. In the model, a two-fire vote on the second-smallest group in place of the last two single fires is worse at every corner (0.669, 1.261 and 0.521 mV).
- **Range at ss_cold.** With the gates on their hold nodes, the offset at ss_cold is 63.2 mV of sigma, not the 56.8 mV of the driven-gate runs. The two differ by 8.7 mV of sigma per die. We read this as the replica's kickback onto a floating gate, but the waveforms were not examined to confirm it. The range covers 3.65 sigma of that figure. Coarse groups of 23 and 11 units (23 against 23.1 below it) would reach 259 mV, but this was not run.
- **Supply.** Every weight scales with vdd, while the offset does not. A supply that moves by 1% after the null leaves 1% of the nulled offset, up to about 1.5 mV at 4 sigma at ss_cold.
- This is the present replica, not the rebuilt one. Its cross-coupled NMOS (0.5 by 0.13 um) dominates the offset, and the larger pair of the rebuild will need a smaller range.
- The hold MIM's reset level, the switch's injection and the V_eq units are included, but the V_eq step is not, and no amplifying fire with the null applied was run.

## Half-size replicas

We repeated the study on two half-size replicas in `study/replica_null/replica_null_half.sp`. In `replica_half` every device of `replica_study` is twice as wide, the cross-coupled pairs are two fingers (NMOS 2 x 0.5/0.13 um, PMOS 2 x 1/0.13 um a side), the load MIMs are 13.4 um square and the output wires 2 fF. `replica_half_wide` is the same with its NMOS pair at 2 x 1/0.13 um a side, so its fingers are the latch's. The gate nodes sit on the hold MIMs and reset to 0.877 V as before, so nothing of the replica loads the stage-1 top plates. The earlier files are unchanged, and `study/replica_null/replica_half.py` runs every step (`offset`, `noise`, `weights`, `null`) on either replica.

### Actuator and search

`null_dac_half` is the earlier actuator with its top coarse groups at 22 and 11 units. Its weights are expected about 1% below the earlier ones, which gives about 253 mV of range at ss_cold and a smallest group of about 0.49 mV at ff_hot. That is 4.5 sigma of the half replica's driven-gate offset at ss_cold (50.3 mV). Each group still reaches at most the sum of all smaller groups plus the smallest one. The overlap is 1.07 units at the 22 and 11 groups. The wide replica needs well under half of this range, but we kept one actuator for both.

The schedule is twelve fires, two a conversion over six conversions. The nine larger groups take one fire each, and the smallest group is set by the majority of three fires. In the earlier model this beat ten single fires by 4 to 8% at every corner. The residual is found as before, by an eight-step bisection over plus or minus 6 mV with the code held and no noise.

### Results

Every figure is from a run over seeds 1 to 30 unless marked. `replica_half.py` is run from `study/replica_null/`, and writes into `build/study/replica_null_half/`.

| Figure | Replica | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Offset, gates driven (mV): mean, sigma | half | | -8.03, 50.28 | | run, `replica_half.py offset --corners ss_cold --replicas replica_half replica_half_wide` |
| | half, wide NMOS | | -2.42, 18.67 | | same run |
| Offset, gates on the hold nodes (mV): mean, sigma | half | -4.45, 27.81 | -9.90, 66.02 | -2.06, 15.27 | residual plus the code's nominal weights from the null runs, `null_model_half.py` |
| | half, wide NMOS | -1.52, 14.34 | -5.41, 34.34 | -0.83, 9.52 | same |
| Input-referred noise above 1 MHz (mV rms) | half | 0.474 | 1.071 | 0.284 | estimate, `replica_half.py noise` |
| | half, wide NMOS | 0.240 | 0.437 | 0.204 | same |
| Input-referred noise, 1 kHz to 1 MHz (mV rms) | half | 0.214 | 0.632 | 0.093 | same |
| | half, wide NMOS | 0.078 | 0.187 | 0.059 | same |
| Integration window (ns) | half | 1.41 | 2.17 | 1.05 | run, same script |
| | half, wide NMOS | 1.31 | 1.90 | 1.01 | same |
| Actuator range, sum of weights (mV) | both | 279 | 250 | 309 | run, `replica_half.py weights` |
| Smallest group (mV) | both | 0.446 | 0.401 | 0.491 | same run |
| Residual after the null with noise (mV): mean, sigma, worst | half | 0.059, 0.459, 0.867 | 0.078, 0.918, 1.898 | 0.095, 0.330, 0.773 | run, `replica_half.py null --corners CORNER --noise-mv HALF WIDE` with the noise above |
| | half, wide NMOS | -0.017, 0.284, -0.633 | -0.139, 0.463, -1.289 | -0.044, 0.287, 0.633 | same runs |
| Residual over 400 power-ups of each die (mV rms) | half | 0.498 | 1.037 | 0.361 | model, `null_model_half.py` |
| | half, wide NMOS | 0.329 | 0.460 | 0.319 | same |
| Spread between power-ups of one die (mV rms) | half | 0.497 | 1.036 | 0.353 | same model |
| | half, wide NMOS | 0.320 | 0.458 | 0.296 | same |
| Fires | both | 12 | 12 | 12 | |

No die saturated the code, and the largest hold-node offset was 145 mV (half, ss_cold), inside the 250 mV range.

### Findings

- **Size alone does not help much.** Doubling every device took the ss_cold driven-gate offset from 56.8 to 50.3 mV, not to the 40 mV that area scaling predicts, and the noise estimate only from 1.217 to 1.071 mV. The offsets of the two replicas are almost the same die by die. The kit's mismatch model draws a length error of 2 nm on every device that does not shrink with width, and at L = 0.13 um in the cross-coupled pairs this term stays. The half replica's residual at ss_cold (0.92 mV) is barely below the quarter's (0.97 mV).
- **The NMOS pair sets it.** With 1 um NMOS fingers the driven-gate offset falls to 18.7 mV and the noise estimate to 0.44 mV at ss_cold, and the residual is 0.46 mV of sigma, under the 0.5 mV target at every corner.
- **Hold-node offset grows with the replica.** On the hold nodes, the offset is 1.28 times the driven-gate figure die by die for the half replica and 1.74 times for the wide one, against about 1.1 for the quarter replica. The input devices' kickback now works against the same 21.65 um hold MIM. For the half replica the 250 mV range is only 3.8 sigma of the hold-node figure at ss_cold. The wide replica has 7.3 sigma of range, so its top group can go.
- **Power-ups.** The spread between power-ups is the whole residual in the model, so a trim found once will see it after every later power-up.

We therefore expect the 0.5 mV target at ss_cold to need the half-size replica with 2 x 1/0.13 um NMOS a side, and not a larger replica of the present proportions. By the noise's scaling from quarter to half (0.88 per doubling), the present proportions would not reach 0.5 mV at any practical size.

### Open points

- The wide replica's margin (0.46 against 0.5 mV) rests on its `.noise` estimate, which fell by 2.4 times for a change of the NMOS pair alone. It must be confirmed by a transient-noise run before the size is fixed.
- Thirty dies give the sigma to about 13%.
- The V_eq units were not resized. With the same six units V_eq is about 35 mV at 1.08 V, and it will fall with a larger hold MIM.
- The hold MIM was not scaled with the replica, and its size against the hold-node excess was not explored.
