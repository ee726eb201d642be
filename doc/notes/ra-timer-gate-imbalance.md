# Residue amplifier: replica timer with a voltage imbalance

This is a first cut of the next replica timer, after the review of the nulled timer plan. It applies the imbalance as a voltage at the replica's own gates, and the replica copies the latch's whole output path at a quarter scale. It was built and run on copies of the tree and is kept as patches under `study/replica_timer/` (`patch -p1` on a copy); `cells/ra_timer.sp` in the tree is still the replica with a capacitive imbalance (note on the replica timer). The figures below come from the schematic with nominal devices and no mismatch. The replica's offset null is not part of this cut (note on nulling the replica's offset).

| Patch | Cut |
|---|---|
| `gate-imbalance.patch` | first cut, `ra_timer` only, 1.67 um injection MIMs |
| `start-three-inverters.patch`, `start-on-clk-b.patch`, `start-wide-stop-gate.patch` | the matched-start trials, with `s2_sample` |
| `matched-start.patch` | start on `clk_b`, 1.44 um injection MIMs |
| `half-size-vdd-level.patch`, `half-size-vref-level.patch` | half-size replica with reset gate nodes (last section) |

Its ports are those of the present `ra_timer`, so `ra_core` places it as before.

## Design

- Gate nodes. The replica's input devices sit on their own nodes `gp` and `gm`, about 80 fF each (a 6.78 um MIM to vss, the injection MIM and the gate). While `amp` is low a 1 um PMOS joins each node to one top plate, so the node follows that plate through stage 1. When `amp` rises the plate switches open, a 1 um PMOS averages the two nodes, and the replica starts from the top plates' common mode with none of the residue. The node is a quarter of a top plate, so the input pair's kickback weighs on the replica as it does on the latch. With half that node (scratch decks) the gain from ss_cold to ff_hot spread about 4% more.
- Imbalance. Two divider nodes (`qup` reset to vss, `qdn` reset to vdd) are stepped by vdd through MIMs, about 8 inverter delays after `amp` rises and well before the fire. Each drives one gate node through a 1.44 um MIM (about 3.3 fF), so `gm` rises and `gp` falls by equal halves. V_eq is a product of MIM ratios and vdd. With the 4.45 fF MIM of the first cut it read 34.5 mV at code 0 at tt and 31.0 mV at ss_cold at the fire in a scratch deck. The smaller MIM brings back the gain lost to the matched start and lowers V_eq by hand to about 26 mV at tt, which is under the 30 mV that the offset null needs. The step is removed as soon as `amp` falls, before the plate switches close.
- Trim. Seven segments (2.18 to 2.96 fF) join the 42 fF base of each divider for code >= k, each through the series PMOS of a NOR with the step. Every MIM stays on its node at every code, so the node capacitance does not move with the code. Each code raises V_eq by 5.2%. The decode is the previous one.
- Replica. One finger of each latch device where the latch's finger allows it (tail 5/0.25, tail switches 2 x 2/0.13, input pair 2/0.2, header 2/0.13, PMOS pair 1/0.13). The NMOS pair stays 0.5/0.13, a quarter of the present latch pair, and must follow the latch's new pair.
- Load. Each output drives a 2 um NMOS switch, gated by a quarter copy of `s2_boost`, into 32 units of the stage-2 DAC's 4.45 fF MIM. The loads are precharged to vdd while `amp` is low.
- Detection. The two difference inverters of the previous cut, both now feeding `done` through a NOR, so a replica that decides the wrong way still stops the latch.
- Matched start. In `s2_sample` the gate that turns `done` into `stop_b` also takes `clk_b` in parallel with `done`. With `amp` high the latch's tail and header therefore stay open until `clk_b` has fallen and `stop_b` has risen through that gate, and `stop` falls 0.44 ns (ff_hot) to 0.91 ns (ss_cold) after the bench's clock source rises, which includes the clock's last two gates. `stop` rises 0.18 to 0.37 ns after `done` through the same gate. Both delays are gate delays, so the gain that the latch loses at its start and the growth after `done` move together over the corners. In comparator mode (`amp` low) the gate is held high as before. The `clk_b` inverter was doubled (0.6/1.2 um) for its new load.
- Bounded stop. A 47 fF MIM, discharged by a copy of the `ra_bias` master while `clk` and `amp` are high, is the NOR's third input.

| Port | Use |
|---|---|
| `inp`, `inm` | latch inputs (stage-1 top plates), sampled onto the gate nodes |
| `clk` | `clk_ra` |
| `amp` | replica tail, plate switches, imbalance step, replica load switch |
| `bias` | tail and bounded-stop current |
| `trim0` to `trim2` | trim code |
| `done` | high when the replica has decided or the bounded stop has run out |

The null for the replica's offset can be a capacitive DAC onto `gp` and `gm`. Its MIMs add to the 80 fF of each node and scale V_eq down, so the divider MIM must then be resized.

## Results

### First cut on the block bench

These are `signoff sim signoff/pemtrix.toml ra_gain --corner CORNER --samples 0` on the first cut (no matched start, 4.45 fF injection MIM).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `gain`, `trim_code` | 32.52, 2 | 30.94, 0 | 32.35, 3 |
| `gain_untrimmed` (code 4) | 29.27 | 25.27 (row missed, at least 26.24) | 30.60 |
| `gain_code0`, `gain_code7` | 35.26, 25.26 | 30.84, 22.05 | 36.24, 26.62 |
| code 0 over code 7 | 1.40 | 1.40 | 1.36 |
| `trim_step_min_pct`, `trim_step_max_pct` | 4.43, 4.86 | 4.37, 5.13 | 3.90, 4.71 |
| `linearity_lsb2` | 0.88 | 0.24 | 1.03 (row missed, at most 1) |
| `gain_trip`, `gain_hold` | 25.03, 32.68 | 25.97, 31.05 | 23.02, 32.57 |
| `t_done_ns`, `t_valid_ns` | 4.65, 6.86 | 9.46, 12.65 | 3.06, 4.91 |

The untrimmed gain spreads 1.21 to 1 over the three corners on the bench. At ss_cold the trim search runs out at code 0, so the trimmed gain is within 8% of 32 only by 1.5%.

The bench gives each amplification a window from the fire to `clk_ra` falling, set by `CLK_FALL` (`TRACK_END` plus 18 ns) in `pemtrix/ra_bench.py`. With `AMP_RISE` (2.3 ns) and the ss_cold precharge (2.9 ns) that leaves 12.8 ns, and a conversion whose `valid` comes later stops the bench. The first cut fits by 0.15 ns at ss_cold. It is already over the architecture's amplification budget of 10 ns at ss_cold, and the bounded stop (13.2 ns at ss_cold) is outside the window, so a die whose replica never decides would stop the bench. A bench that passes a slow but working timer needs `CLK_FALL`, `HOLD_READ`, `AMP_FALL` and `PERIOD` moved out together by the overrun, and the converter's own timing must then carry the same amplification time.

### Matched start

The growth after `done` was the largest term left. It comes from the stop path, whose gate delay is a larger part of the regeneration time constant at ff_hot than at ss_cold. We now start the latch through the same gate that later stops it, so that the latch runs behind the replica at its start by a delay of the same kind as the one by which it overruns `done` at its end. The figures below come from scratch decks (`python3 study/replica_timer/timer_runs.py TAG --cells DIR --corners tt,ss_cold,ff_hot --codes 0,7`, on the `cells/` folder of a copy with the cut's patch applied, plain ngspice on the bench's deck, residues of -0.25, 0 and +0.25 LSB1). That slope reads about 10% above the bench's five-point slope, so only ratios carry over.

| Scratch deck, gain at code 0 | tt | ss_cold | ff_hot | largest over smallest |
|---|---|---|---|---|
| First cut | 39.87 | 31.12 | 42.28 | 1.36 |
| Start through three inverters after `clk_ra` | 29.47 | 29.67 | 28.47 | 1.04 |
| Start on `clk_b` | 31.72 | 30.81 | 30.57 | 1.04 |
| Start on `clk_b`, stop gate and `clk_b` inverter twice as wide | 31.86 | 31.43 | 29.59 | 1.08 |
| Start on `clk_b`, 1.44 um injection MIM (this cut) | 41.53 | 39.75 | 39.67 | 1.05 |

| Scratch deck, this cut | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at code 7 | 29.08 | 28.67 | 27.99 |
| code 0 over code 7 | 1.43 | 1.39 | 1.42 |
| gain at the trip, code 0 | 30.21 | 32.48 | 25.83 |
| held over trip, code 0 | 1.38 | 1.22 | 1.54 |
| `t_done`, `t_valid` at code 0 (ns) | 5.00, 7.10 | 10.09, 13.05 | 3.30, 5.09 |

At tt the supply moves the gain at code 0 as follows (same scratch deck, `--corners tt_lo,tt_hi --codes 0`):

| Scratch deck, gain at code 0 | tt, 1.08 V | tt, 1.2 V | tt, 1.32 V |
|---|---|---|---|
| First cut | 38.08 | 39.87 | 40.68 |
| This cut | 43.20 | 41.53 | 40.34 |

Over all five points this cut spreads 1.09 to 1 (first cut 1.36 to 1). At tt the start now overcorrects the supply, so the low supply gives the most gain.

The growth after `done` still spreads as before (1.22 to 1.54), but the trip gain now moves the other way, because the later start costs the latch most where the gate delay is largest against its time constant. The held gain at code 0 spreads 1.05 to 1 against 1.36 to 1. With the injection MIM at 1.67 um the start costs 20% of gain at tt, which the smaller MIM gives back at the price of V_eq. The three-inverter start costs more gain for no better spread, and a stop gate of twice the width gives back no gain and spreads more.

`signoff sim signoff/pemtrix.toml ra_gain --corner ss_cold --samples 0` stops on this cut: at code 0 and a zero residue `done` comes 10.07 ns and `valid` 13.05 ns after the fire, past the 12.8 ns window. From the bench's own logs the latest `valid` is 13.05 ns at code 0, 12.89 ns at code 1 and 12.73 ns at code 2, falling to 12.00 ns at code 7, so the window would need about 0.3 ns more. The extra time is the larger gain at ss_cold, not the start delay (the start on `clk_b` alone gave 12.25 ns at code 0 on the scratch deck).

`signoff sim signoff/pemtrix.toml ra_gain --corner tt --samples 0` on this cut met every row at tt:

| Figure | tt |
|---|---|
| `gain`, `trim_code` | 32.29, 3 |
| `gain_untrimmed` (code 4) | 30.48 |
| `gain_code0` to `gain_code7` | 36.56, 35.01, 33.45, 31.94, 30.48, 29.10, 27.73, 26.42 |
| code 0 over code 7 | 1.38 |
| `trim_step_min_pct`, `trim_step_max_pct` | 4.25, 4.71 |
| `linearity_lsb2`, `monotonic` | 0.86, 1 |
| `gain_trip`, `gain_hold` | 24.45, 32.46 |
| `t_done_ns`, `t_valid_ns` | 4.84, 7.07 |

### Half-size replica

A scratch copy repeats every replica device, gate-node MIM, injection MIM, load switch, boost and load unit once (`python3 study/replica_timer/half_replica.py CELLS HALF_CELLS` on the cells of the matched start), with the detector, divider and sequence logic unchanged. At code 0 it gives 31.59, 30.14 and 29.07 at tt, ss_cold and ff_hot, a spread of 1.09 to 1 against 1.05 to 1 for the quarter replica on the same `s2_sample`. The gain falls by about a quarter, because the detector and the sequence logic now weigh half as much on the replica, so V_eq would have to come down again, or the detector scale with the replica. The injection MIMs are doubled with the rest, so V_eq is within a few percent of the quarter replica's.

The gate node doubles to about 160 fF. By hand, with about 286 fF of array and 43 fF of other parasitics on each top plate (the figures behind the 0.87 and 0.7 above), the array's attenuation through stage 1 falls to about 0.59, so the latch needs about 1.2 times the regeneration of the quarter replica and its input-referred noise rises by the same ratio. The replica's noise would fall by the square root of two, to about 0.37, 0.85 and 0.25 mV rms at tt, ss_cold and ff_hot (hand, from the .noise estimates of the quarter replica). A half-size replica only makes sense with gate nodes that do not follow the top plates, for example reset to a level at the top plates' expected common mode, which the stage-1 pattern makes the same for every code.

## What is not met

- V_eq at code 0 is about 26 mV at tt (hand), under the 30 mV that a 0.5 mV offset null needs for 5% of gain at 3 sigma.
- Code 0 over code 7 is about 1.39 to 1.43 on the scratch decks against 1.44.
- At ss_cold `valid` comes 13.05 ns after the fire at code 0, past the bench's 12.8 ns window and the architecture's 10 ns budget, so `ra_gain` at ss_cold gives no figures on this cut.
- The start of the latch now rides on `stop_b`, so the latch fires on a slower edge in amplifier mode than in comparator mode. Its effect on the mode offset has not been measured.
- `s2_sample` is part of the drawn core, so its layout (`layout/ra_core.py`) needs the two new devices and the wider `clk_b` inverter. `done` now drives a 1.2 um PMOS in the stop gate instead of 0.6 um, so the 16 fF load that `held_residue` puts on its delayed `done` is a little low.
- The matched start has been seen on nominal devices only. The latch and the replica start on different edges, so mismatch between the stop gate's two paths adds to the gain spread and has not been measured.
- The gate nodes load each top plate with about 80 fF through stage 1, which lowers the array's attenuation from about 0.87 to about 0.7 (hand estimate from the capacitances). The latch then runs longer for the same held gain, and its input-referred noise rises by the same ratio.
- The averaged gate nodes sit 6.5 mV (tt) and 4.5 mV (ss_cold) above the top plates' common mode at the fire, from the charge of the plate and averaging switches (first cut).
- Not run on this cut: `ra_gain` at ff_hot and the supply crossings, `ra_temp`, `mode_offset`, `ra_core_tran` and every whole-circuit bench.

## Reset gate nodes and a half-size replica

The gate nodes no longer touch the top plates. While `amp` is low each gate node (`gp`, `gm`) is held at a precharge level and a small level MIM (`lvp`, `lvm`) at vss. When `amp` rises the two share their charge through a 2 um PMOS (gate `a3`) and stay joined through the amplification, and the equalizer (now 2 um) averages the sides as before. The replica is half the latch's output path: every device, load switch, boost and precharge of the quarter copy doubled, 68 units of the DAC's MIM on each output (64 would be half the DACs, and four more set the gain), and the detector inverters doubled (0.6 um and 4 um). Each gate node is about 160 fF, half a top plate. The injection MIMs are 2.35 um. The two cuts kept are `half-size-vdd-level.patch` (gate level divided from vdd) and `half-size-vref-level.patch` (divided from vref).

With the plates free, the top plates' common mode at the fire is 876 to 877 mV at every corner and supply (`top_p`, `top_m` of the scratch decks), so it follows vref and not vdd. A MIM divider of vdd therefore cannot give it:

| Scratch deck, code 0 | tt | ss_cold | ff_hot | tt, 1.08 V | tt, 1.32 V |
|---|---|---|---|---|---|
| Gate CM, divider of vdd (`half-size-vdd-level.patch`), mV | 880 | 793 | 965 | | |
| Gain, divider of vdd | 38.24 | 26.48 | 43.68 | | |
| Gate CM, divider of vref (`half-size-vref-level.patch`), mV | 868 | 872 | 864 | 869 | 867 |
| Gain, divider of vref | 37.39 | 34.54 | 40.27 | 36.88 | 38.76 |
| Gain at code 7, divider of vref | 25.93 | 25.88 | 27.86 | | |
| V_eq at the fire, mV | 32.7 | 29.6 | 35.8 | 29.4 | 36.0 |
| `t_done`, `t_valid` (ns), divider of vref | 4.65, 6.75 | 8.90, 11.87 | 3.17, 4.96 | 6.66, 9.20 | 3.68, 5.50 |

The figures come from `python3 study/replica_timer/timer_runs.py TAG --cells CELLS [--vref] --corners ... --codes 0,7` on a patched copy and `python3 study/replica_timer/summarize.py TAG`, with the gate nodes read just before the fire by `python3 study/replica_timer/probe.py` from a run saved with `--save`. The replica's tail sits close to the edge of saturation, so every 10 mV of input common mode below the latch's costs it about 2.5% of gain (the first vdd divider, 107 mV low at ss_cold, gave 23.81 against 29.78 at tt). The vref variant takes vref as a new last port of `ra_timer` and `ra_core`, and the scratch decks join it to the stage-1 reference (`--vref`). The project's benches and `pemtrix_adc` do not have that port yet, so only the vdd divider runs on the project's benches.

The gain follows the replica's load closely. With 64 units (variants of the vref cut that differ only in that count) the gain at code 0 was 29.78 (tt) and 28.93 (ss_cold), with 72 units 46.27 and 40.12, and the detector size moved it by under 1%. The extra units cost tracking, since the divider of vref spreads 1.17 to 1 over the three corners at 68 units against 1.03 at 64 units. Over all five points it spreads 1.17 to 1.

`signoff sim signoff/pemtrix.toml ra_gain --corner tt --samples 0` on the vdd-divider cut met every row at tt:

| Figure | tt |
|---|---|
| `gain`, `trim_code` | 32.87, 1 |
| `gain_untrimmed` (code 4) | 28.22 |
| `gain_code0`, `gain_code7` | 34.02, 24.37 (1.40 to 1) |
| `trim_step_min_pct`, `trim_step_max_pct` | 4.42, 4.88 |
| `linearity_lsb2`, `monotonic` | 0.88, 1 |
| `gain_trip`, `gain_hold` | 25.02, 33.03 |
| `t_done_ns`, `t_valid_ns` | 4.62, 6.90 |

What is not met on this cut:

- The vref level needs a port on `ra_timer`, `ra_core`, the benches and `pemtrix_adc`. With a divider of vdd the gain spreads 1.65 to 1.
- Gain at code 0 spreads 1.17 to 1 (vref variant), against 1.05 for the quarter replica. The gain should be brought back with a slower replica tail instead of extra load units, and this has not been tried.
- V_eq scales with vdd and is 29.6 mV at ss_cold (32.7 mV at tt).
- Code 0 over code 7 is 1.33 at ss_cold.
- Replica noise, mismatch, `ra_temp`, `mode_offset` and `ra_core_tran` were not run.
