# Residue amplifier: offset between comparator and amplifier modes

The latch of `ra_core` makes every stage-1 decision with `amp` low and then amplifies the residue with `amp` high. Stage 1 centres the residue on the latch's threshold as a comparator, so the held residue is centred only if the latch has the same threshold as an amplifier. The plan budgets the difference at 2 mV at 3 sigma, at the latch inputs. The bench `mode_offset` measures both thresholds in one deck and prints their difference, which the project row `mode_offset` judges over 30 mismatch samples at tt.

Every figure below comes from the schematic at tt (1.2 V, 27 C) with estimated wire loads, at trim code 4.

## Bench

The deck is an `ra_bench` deck, with `ra_core` on the stage-1 array and both stage-2 DACs and their comparators as load. It holds 17 conversions:

- 11 comparator decisions, with `amp` low throughout, so the stage-2 switches stay open as in the converter's stage-1 decisions. A binary search moves the input after each decision, in steps from 16 mV down to 31 uV at the converter input.
- 3 amplifications that start from the comparator's threshold. A held residue within 0.3 V moves the input by the held residue over a gain of 45, and a larger one moves it by 32, 16 and 8 mV against its sign, because the held law flattens far from its zero.
- 3 amplifications at +2, -2 and 0 mV from the last input, through which a least-squares line gives the zero of the held residue `outp_a - outm_a`. The inputs before them sum to zero, which cancels the few percent of the last held residue that comes back with the opposite sign.

Both searches run inside the deck. A node integrates a current, set by `dec` or by the held residue, in a 1 ns window after each conversion, and that node is added to the input. One ngspice process therefore holds the whole measurement.

Every offset is the latch input `inp - inm` (that is `topm - topp`), read as `clk_ra` rises. The figures are at the latch inputs and leave out the array's own offset. The array passes 0.87 of the input residue to the top plates.

| Figure | Meaning |
|---|---|
| `offset_comparator_mv` | top-plate input at which `dec` flips, the midpoint of the closest pair of decisions that differ |
| `offset_amplifier_mv` | top-plate input at which the held residue crosses zero |
| `difference_mv` | amplifier less comparator, judged by the row `mode_offset` (plus or minus 2 mV) |
| `bracket_mv` | width of the comparator's final bracket |
| `gain_top` | slope of the held residue against the top-plate input near zero |
| `attenuation` | slope of the top-plate input against the input residue |

The comparator's bracket is 0.022 to 0.038 mV in 28 of the 30 samples. After the bench's 4 ns of tracking the top plates keep about 1% of the last conversion's difference (a fit with that term leaves 0.05 uV rms on each run's decisions), so a decision made just after a large step lies off the line of the others. In sample 15 the closest high decision is the one after the 16 mV step, and its bracket is 0.093 mV. In sample 29 it is 0.054 mV. The bench fails a run only where the bracket exceeds 0.2 mV.

A run costs about 70 to 80 s of CPU. ngspice's analysis time over the 30 runs, three at a time, was 68 to 77 s, and the nominal run alone took 77 s of CPU in all. A comparator decision costs about 4.3 s and an amplification about 7.4 s. A trial deck with a 250 ps ceiling on the time step read `gain_top` 8% higher, so the bench keeps the 100 ps of `ra_bench`.

## Results

Runs: `signoff sim signoff/pemtrix.toml mode_offset --corner tt --samples 0` (nominal) and `signoff sim -j 3 signoff/pemtrix.toml mode_offset --corner tt --samples 30` (the row's 30 fixed seeds).

| Figure | Nominal | 30 samples: mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|
| `offset_comparator_mv` | -0.011 | -0.87 | 9.65 | -29.8 | 28.1 |
| `offset_amplifier_mv` | -0.001 | -3.48 | 26.26 | -82.3 | 75.3 |
| `difference_mv` | 0.009 | -2.61 | 17.69 | -55.7 | 50.5 |
| `gain_top` | 53.4 | 52.5 | 4.3 | | |

The row misses by a factor of about 27. Every sample:

| Sample | Comparator (mV) | Amplifier (mV) | Difference (mV) | Bracket (mV) |
|---|---|---|---|---|
| 1 | -8.80 | -49.64 | -40.83 | 0.028 |
| 2 | -1.60 | -7.76 | -6.15 | 0.031 |
| 3 | -4.15 | -19.56 | -15.41 | 0.029 |
| 4 | -3.00 | -8.67 | -5.68 | 0.027 |
| 5 | 16.14 | 46.85 | 30.71 | 0.027 |
| 6 | 2.70 | 3.32 | 0.63 | 0.027 |
| 7 | -6.74 | -18.89 | -12.15 | 0.027 |
| 8 | 1.31 | 10.23 | 8.91 | 0.026 |
| 9 | 6.45 | 17.18 | 10.73 | 0.028 |
| 10 | -9.97 | -18.95 | -8.98 | 0.028 |
| 11 | 3.41 | -8.86 | -12.26 | 0.027 |
| 12 | -19.33 | -48.29 | -28.96 | 0.027 |
| 13 | 1.60 | 6.18 | 4.58 | 0.036 |
| 14 | 1.11 | 2.03 | 0.93 | 0.028 |
| 15 | 6.45 | 19.63 | 13.18 | 0.093 |
| 16 | 12.98 | 26.55 | 13.57 | 0.028 |
| 17 | -18.59 | -40.56 | -21.96 | 0.028 |
| 18 | -2.54 | -9.60 | -7.06 | 0.028 |
| 19 | -5.18 | -21.81 | -16.62 | 0.038 |
| 20 | 8.84 | 33.16 | 24.32 | 0.028 |
| 21 | -14.91 | -49.43 | -34.51 | 0.028 |
| 22 | 4.55 | -0.37 | -4.92 | 0.028 |
| 23 | -7.82 | -11.98 | -4.17 | 0.022 |
| 24 | 8.76 | 22.46 | 13.69 | 0.027 |
| 25 | -12.19 | -33.96 | -21.77 | 0.027 |
| 26 | -16.23 | -17.69 | -1.46 | 0.031 |
| 27 | 10.69 | 33.61 | 22.91 | 0.028 |
| 28 | 13.20 | 34.19 | 20.99 | 0.025 |
| 29 | 3.67 | 15.85 | 12.18 | 0.054 |
| 30 | 3.18 | -9.57 | -12.75 | 0.026 |

Sample 1 explains the whole-converter run at this seed, where the held residue stayed near +0.93 V for every input. Stage 1 leaves the residue within about 12 mV of -8.8 mV at the top plates, which is 29 to 53 mV above the amplifier's zero at -49.6 mV, so every held residue sits near its positive limit.

## Where it comes from

We used two checks.

First, one offset at a time on the nominal schematic, by plain ngspice on copies of the nominal deck. A gate offset is a source in series with that device's gate.

| Change | Comparator (mV) | Amplifier (mV) | Difference (mV) |
|---|---|---|---|
| none | -0.011 | -0.001 | 0.009 |
| +5 mV at the gate of `XMinp` (input pair) | -5.012 | -5.001 | 0.011 |
| +10 mV at the gate of `XMnp` (cross-coupled NMOS on `outp`) | 5.559 | 18.345 | 12.786 |
| +10 mV at the gate of `XMpp` (cross-coupled PMOS on `outp`) | 0.615 | 0.723 | 0.108 |
| 5.5 fF on `outp_a` (1% of one DAC top plate) | -0.011 | -3.369 | -3.358 |
| -20 mV at the gate of the `outp_a` switch (`XMpan`) | 0.012 | 0.556 | 0.544 |

Second, a fit of each sample's figures to its drawn device values, which we read from ngspice's expanded listing of that sample's deck. The differences are `XMnp` less `XMnm` and `XMinp` less `XMinm`.

| Term | Comparator | Amplifier | Difference | Sigma over the 30 samples |
|---|---|---|---|---|
| Vt of the cross-coupled NMOS pair | -0.55 mV/mV | -1.90 mV/mV | -1.35 mV/mV | 13.0 mV |
| Length of the cross-coupled NMOS pair | 0.55 mV/nm | 1.73 mV/nm | 1.18 mV/nm | 3.5 nm |
| Mobility of the cross-coupled NMOS pair | 0.79 mV/% | 2.35 mV/% | 1.56 mV/% | 1.1% |
| Vt of the input pair | 1.04 mV/mV | 1.02 mV/mV | -0.03 mV/mV | 5.0 mV |
| Variance explained | 97% | 99% | 99% | |

The Vt difference of the cross-coupled NMOS pair alone explains 91% of the variance of `difference_mv`, and with its length and mobility terms 99%. The findings:

- The input pair moves both thresholds alike, so it leaves the difference alone.
- The cross-coupled NMOS pair sets the mode offset. It moves the amplifier's threshold 3.5 times as far as the comparator's. The kit's Vt mismatch alone gives each 2 um by 0.13 um device 7.7 mV, so 10.8 mV for the pair.
- The cross-coupled PMOS pair counts little in either mode.
- The DAC load counts in amplifier mode only, with 3.4 mV for 1% more capacitance on one DAC top plate. The switch's own Vt counts 0.03 mV/mV.

So the lightly loaded comparator is the mode that is less sensitive to the cross-coupled pair, not the more sensitive one. We read this as follows. With the DAC load the outputs fall slowly, and the cross-coupled NMOS devices carry the input pair's current at a small overdrive for the whole integration, where their Vt difference sets a large share of the differential current. A comparator decision settles within about 1 ns, mostly on the input pair. The waveforms were not examined to confirm it.

To meet 2 mV at 3 sigma, the difference must fall from 17.7 mV to 0.67 mV sigma. Area alone would need about 700 times the area of the cross-coupled NMOS pair, so the next cut of `ra_latch` must make both modes weigh that pair alike. That cut is not part of this note.

## Not run

- Only tt and trim code 4. The comparator's decision is read 2.5 ns after `clk_ra` rises, which is timed for tt.
- No whole-converter run with these figures, and no extracted netlist.
- The sensitivity runs used one change at a time on the nominal schematic only. The DAC capacitors' own mismatch was not split out of the samples.

## With the DAC precharge through stage 1

The runs above used the block bench before `s2_sample` precharged the DAC top plates through stage 1, and before the bench set the stage-1 pattern, drove `clk_ra` through the clock's last gates and made comparator decisions before each amplification (note on DAC precharge, memory and load). On the present bench and circuit, `signoff sim -j 3 signoff/pemtrix.toml mode_offset --corner tt --samples 3` gave differences of -5.3 to +8.1 mV for samples 1 to 3 (sigma 7.0 mV over the three), where the earlier bench gave -40.8, -6.2 and -15.4 mV, and the nominal run gave +0.33 mV. The DAC top plates no longer start the amplification from the previous conversion's held residue, which the earlier bench carried into the amplifier's threshold. Three samples say little about the sigma, and the sign-off run's 30 samples will. The comparator decisions now come 2 ns later in their period, so the bench's times moved with them.

In the latest full sign-off run (`.ci/run`, 30 samples at tt, schematic) the difference ran from -17.6 mV (sample 25) to +14.5 mV (sample 29), with a sigma of about 7.7 mV and -24.6 / +22.3 mV at mean minus and plus 3 sigma. Sample 1, whose stage 2 sat at its limit in the earlier whole-converter run, now gives +8.1 mV. The row still misses by a factor of about 12, and the cross-coupled NMOS pair is still the term to take out.

On the present bench, +10 mV in series with the gate of one cross-coupled NMOS (a scratch copy of `ra_latch`, `signoff sim ... mode_offset --corner tt --samples 0`) moved the comparator's threshold by 5.6 mV and the amplifier's by 13.3 mV, so the difference moves by 0.77 mV per mV of that pair's Vt difference, against 1.28 on the earlier bench. With the 7.7 mV sigma above, the pair's Vt difference has a sigma of about 10 mV. A copy with that pair at W = 4 um and L = 0.26 um changed the gain enough that the bench's amplifier search left the straight part of the law and the run stopped, so it gave no figure.

## Why the loaded integration weighs the NMOS pair

Waveforms of the block bench at tt (nominal, code 4, an amplification of +0.25 LSB1) show the mechanism. With the DAC load the outputs fall slowly, and the cross-coupled NMOS devices, whose gates are the outputs, pull `dp` and `dm` down with them. Two nanoseconds after the fire the input pair's drains sit only 24 mV above the tail node, so the input pair works in triode for most of the integration. Its current then follows its drain voltage, which the NMOS pair's threshold sets directly. In a comparator decision the outputs fall within about 0.4 ns and the input pair spends far less time there.

## Trials

The trials ran on copies of the tree. The variants kept are patches under `study/mode_offset/` (`patch -p1` on a copy): `nmos-gates-at-vdd.patch`, `nmos-release.patch` (the 0.55 V trip with the 10.5 um imbalance) and `decisions-amplifying.patch` (the bench of the last section). The other rows of the release sweep differ from `nmos-release.patch` only in the sizes given there.

Every trial changed the latch and the replica in `ra_timer` alike, in scratch copies. Sensitivities are the shift of each threshold for +10 mV in series with one gate, from `signoff sim signoff/pemtrix.toml mode_offset --corner tt --samples 0`. Gain and time from `ra_gain` at tt (nominal). Tau is the shortest regeneration time constant before `done`, from the differential output of a block-bench deck at tt (nominal, code 4).

| Latch | Difference, mV/mV of NMOS pair Vt | Nominal difference (mV) | Gain at code 4, trimmed gain | Linearity (LSB2) | `t_done` (ns) | Tau (ns) |
|---|---|---|---|---|---|---|
| present (2 x 1 um a side) | 0.77 (earlier run of this note) | 0.33 (earlier run) | 32.22, 32.59 | 0.87 | 4.42 | 0.94 |
| NMOS pair 4 x 1 um a side | about 0.3 (the run with +10 mV stopped on the bench's range, read from its last search steps) | 0.39 | `gain_top` 104, timer not resized | not run | 3.94 (wave deck) | 0.78 |
| NMOS gates at vdd, never cross-coupled | 0.024 (PMOS pair 0.012) | 0.27 | 31.64, 32.04 | 3.02 | 6.84 | 1.26 |
| NMOS gates on `stop_b` | not run | not run | 46.19, 44.38 (timer not resized) | 3.25 | 6.67 | not run |

- The larger pair halves the weight and takes the pair's Vt sigma down by the square root of two, which leaves about 2.4 mV of sigma (estimate from the sensitivity). It also speeds regeneration, so the replica gives a gain far above the trim range and the imbalance MIM would have to grow.
- With the NMOS gates at vdd the input pair keeps 134 mV across it, both modes weigh the NMOS pair's threshold alike (0.24 and 0.26 mV/mV), and the difference falls 30 times. Mismatch samples 1 to 6 (`--samples 6 -j 1`) gave +1.34, -0.31, -0.22, +0.20 and +0.04 mV, a mean of 0.21 mV and a sigma of 0.66 mV over the five, and sample 5 gave no figure because its held residue left the bench's straight range. The present latch gives +8.17 mV for sample 1. We did not split the rest. The two pairs' sensitivities predict about 0.25 mV of sigma, so most of sample 1's 1.34 mV must come from terms that only the amplifier sees, such as the DAC load (3.4 mV for 1% more on one top plate, above). Regeneration by the PMOS pair alone compresses the held law (3 LSB2), and with the gates at vdd the NMOS pair also joins both outputs through the input pair once the tail opens, so the held residue decays after `done`.
- With the gates on `stop_b` the hold is cured, but the law is as compressed.

No trial meets both the mode-offset row and the `ra_gain` rows. The cascode trials show that the NMOS pair must stay out of the loop through integration and early regeneration, and that it must rejoin before the held swing grows past about 0.2 V for the law to stay straight. The remaining amplifier-only terms of about 1 mV suggest that a circuit fix alone will be marginal against 0.67 mV of sigma.

## NMOS pair released by the replica

The NMOS pair's gates are held at vdd through integration and early regeneration, and are switched onto the opposite outputs at a release instant taken from the replica. Both replica outputs drive a low-threshold inverter, and the first of them to fall below its trip level sets `release`, which stays set until the replica resets with `clk_ra`. The replica carries the same switches at a quarter of the size, so it sees the same release. In comparator decisions the replica is idle, so the comparator keeps its NMOS gates at vdd throughout.

| Device | Latch | Replica |
|---|---|---|
| Pull-up of each NMOS gate to vdd, gate `release` | PMOS 0.6/0.13 um | PMOS 0.15/0.13 um |
| Transmission gate from the opposite output, gates `release` and `release_b` | NMOS and PMOS 0.6/0.13 um | NMOS and PMOS 0.15/0.13 um |
| Release inverter on each replica output | | see the sweep below |
| Imbalance `Cfix` | | 10.5 by 10.5 um, was 4.1 by 4.1 um |

The imbalance had to grow. At the release the replica's outputs are already about 0.4 V apart, while the latch's are at 64 mV, so the latch gains far more from the release than the replica does, and the first cut gave 56.6 at code 4. The gain falls only as about the imbalance's area to the power -0.3 to -0.4, and 10.5 um by 10.5 um brings it to 31. The trim's segments are unchanged, so the trim now spans only 4% (code 0 over code 7) against 28% before.

Release sweep at tt, nominal. Trip levels come from a DC sweep of the inverter alone (NMOS and PMOS widths 0.3 and 0.6 um for 0.62 V, 0.6 and 0.3 um for 0.55 V, 2 um and 0.3 um at L = 0.25 um for 0.46 V, 2 um and 0.15 um at L = 1 um for 0.39 V). "Quick" is one `ra_bench` deck at code 4 on the five span points of `ra_gain` at tt (`ra_bench.run` on the copy, a script that was not kept), and the `ra_gain` rows come from `signoff sim signoff/pemtrix.toml ra_gain --corner tt --samples 0`.

| Trip level (V) | `Cfix` (um) | Source | Gain at code 4 | Linearity (LSB2) | `t_done` (ns) |
|---|---|---|---|---|---|
| 0.55 | 4.1 | `ra_gain` | 56.58 | 2.79 (code 7) | 5.92 |
| 0.46 | 4.1 | `ra_gain` | 61.56 | 3.84 (code 7) | 6.28 |
| 0.55 | 6 | quick | 46.10 | 2.10 | 5.68 |
| 0.39 | 6 | quick | 47.11 | 3.76 | 6.55 |
| 0.55 | 9 | quick | 35.38 | 1.14 | 5.34 |
| 0.62 | 10.5 | quick | 27.94 | 0.67 | 4.97 |
| 0.55 | 10.5 | quick | 30.96 | 0.86 | 5.19 |
| 0.55 | 10.5 | `ra_gain` | 30.94, trimmed 31.66 (code 0) | 0.82 | 5.22 |
| 0.46 | 10.5 | quick | 35.19 | 1.24 | 5.54 |

A later release compresses the law, as the earlier trials predicted. With the 0.55 V trip and `Cfix` at 10.5 um, the block bench's waveforms at code 4 show the release 4.05 ns after the fire, with 64 mV across the latch for a 7 mV residue, and `done` 0.9 ns later, where the regeneration time constant is about 0.9 ns. After the release `dp` and `dm` fall to about 35 mV, so the input pair is in triode again, and the NMOS pair's threshold then counts divided by the gain reached at the release.

Mode offset with `signoff sim signoff/pemtrix.toml mode_offset --corner tt`:

| Variant | Run | Difference (mV) |
|---|---|---|
| 0.55 V trip | nominal | +0.29 |
| 0.55 V trip, +10 mV at the gate of `XMnp` | nominal | +0.44, so 0.015 mV/mV |
| 0.55 V trip | samples 1 to 6 (`--samples 6 -j 2`) | +2.72, -0.34, -0.19, -0.85, -0.28, +0.07 |
| 0.46 V trip | samples 1 to 4 (`--samples 4 -j 2`) | +2.23, -0.12, no figure, -0.43 |

Over the six samples the mean is +0.19 mV and the sigma 1.27 mV, so -3.63 and +4.01 mV at mean minus and plus 3 sigma, which misses the 2 mV row. Sample 3 of the later release stopped because its held residue (0.359 V) left the bench's straight range. Against the gates held at vdd throughout, samples 2, 3 and 6 are unchanged, while sample 1 moves from +1.34 to +2.72 mV and sample 4 from +0.20 to -0.85 mV. Those two have the lowest `gain_top` (26.7 and 27.8 against 43.5 nominal), so their replicas fire early, and the release comes early with them. We read this as the replica's own mismatch moving the release, so that the NMOS pair weighs more in the dies whose replica fires early. This was not checked by a sensitivity run on those samples. The later release moves samples 1 and 4 back by about half a millivolt, but its law is already past 1 LSB2.

Only tt was run. The narrower trim has not been checked against the corners, where the untrimmed gain spread 2.5 to 1 before this change.

## Decisions in the amplifying configuration

If the decisions that centre the residue are taken with `amp` high, stopped by the timer, and the sign of the held residue is read, both thresholds come from the same trajectory and the DAC load. A scratch copy of the bench made all eleven search decisions that way (sign from `dec` read before `clk_ra` falls) and kept the amplifier search as it is. With `signoff sim signoff/pemtrix.toml mode_offset --corner tt --samples 2 -j 1` it gave +0.74 mV (sample 1) and +0.67 mV (sample 2), where the present bench gives +8.17 mV (sample 1) and -6.59 mV (sample 2), and stops on a failed search in sample 3. Both samples sit near the same value, so the rest looks systematic. It is likely either the charge that the stage-2 switches inject into the latch outputs when they open, since `ra_decision` reads the latch only after that, or the memory of the search's large held residues. Neither was checked.

The residue is centred only where the redundant step and the three decisions after it use the amplifier's threshold. Decisions 5 to 7 have no redundancy, so taking only them in the amplifying configuration still lets the residue stray by the whole mode offset on one side. The first three decisions keep the comparator and use up to 2 LSB1 of redundancy, which then has to cover the mode offset (about 0.9 LSB1 at 3 sigma now) as well as settling.

Cost at ss_cold (hand estimate): an amplifying decision takes the 3.63 ns `clk_ra` settling delay, about 11.7 ns from the fire to `valid` and about 1 ns of sequencer response, against about 5.5 ns for a comparator firing. Four such decisions add about 43 ns, which takes the cycle from 101.8 to 108.9 ns up to about 145 to 152 ns. That is inside 200 ns but further from the 100 ns stretch. The sequencer would raise `amp` for decisions 4 to 7, and `s2_sample` would have to restore both DACs to vdd, equal to well under a millivolt, in the 3.63 ns before each fire, after holding a residue near full swing. Its precharge latch is now cleared by the first `amp` and re-armed only by a comparator decision. Stage 2 must also have finished the previous sample before decision 4, which at 10 MS/s leaves it about 16 ns after acquisition.
