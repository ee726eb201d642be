# Residue amplifier: plan of the nulled replica timer

The present replica (note on the replica timer) tracks the latch at tt without mismatch, but its own offset is as large as its imbalance, and its capacitive imbalance is a current ratio that spreads 2.5 to 1 over the corners (second review of the landed design, findings 22 and 23). This note is the plan of the timer that replaces it, written before any of it is built, so that a reviewer can show its faults first. Figures marked as estimates are hand calculations from the kit's matching data and the runs named beside them, not simulations of this plan.

## Principle

The latch's held gain is the replica's gain at the instant it decides, V_det / V_eq, times the growth over the stop path's delay. The new replica keeps that principle and changes what sets each term:

| Term | Present replica | Planned replica |
|---|---|---|
| V_eq | extra MIM on `fm`, a current ratio | a voltage step on the replica's own gate nodes, a ratio of MIMs times vdd |
| Replica offset | about 30 mV of sigma (estimate, finding 22), not cancelled | nulled in the amplifying configuration to about 0.5 mV of sigma |
| V_det | an inverter threshold with its source on `fm` | a ratio of the replica's own output drops, set by MIM dividers |
| Trim | MIM segments on `fm` | PMOS-switched MIM segments of the V_det divider, geometric steps |
| Stop path delay | three gates, a fixed delay | a regenerative sense stage on the replica's own devices and load ratio |
| Load | two 9.5 um MIMs | a quarter-size `s2_sample` switch with its boost into DAC-unit MIMs |

## Replica path

Every replica device is one finger of the latch's device of the same name, so the latch's fingers are changed where needed to make that possible:

| Group | Latch (fingers x width / length, um) | Replica |
|---|---|---|
| Tail | 4 x 6 / 1.0 | 1 x 6 / 1.0 |
| Tail switches (`stop`, `clk`) | 8 x 2 / 0.13 | 2 x 2 / 0.13 |
| Input pair | 4 x 2 / 0.2 a side | 1 x 2 / 0.2 a side |
| Cross-coupled NMOS | 4 x 1 / 0.13 a side (was 2 x 1) | 1 x 1 / 0.13 a side |
| Cross-coupled PMOS | 4 x 1 / 0.13 a side (was 2 x 2) | 1 x 1 / 0.13 a side |
| Header | 4 x 2 / 0.13 | 1 x 2 / 0.13 |
| Reset | as the latch's, one finger each | one finger each, a quarter of the width |
| Output load | `s2_sample` switches into both DACs, about 0.55 pF a side | a quarter-size boosted NMOS switch into 2 fF DAC-unit MIMs making a quarter of the DAC load, plus the quarter wiring |

- The tails become long devices (L = 1 um) in one common-centroid array of five fingers a side of the centre (latch, latch, replica, latch, latch, mirrored), with a dummy at each end. With gm/ID of about 6 /V in the tail and about 1.3 mV of sigma for a 6 x 1 um finger (estimate from the kit's matching), the replica-to-latch current ratio holds to about 0.8% of sigma, about 1% of gain. The larger tail gate (about 0.3 pF on `bias`) must still settle within the start-up rows, so `ra_bias` gets its power-up check again.
- The cross-coupled NMOS fingers double in the latch for the mode offset (below), and both PMOS fingers become 1 um so that a single replica finger exists. Regeneration tau changes with both, and is measured before the timer is sized.

## Imbalance and null

The replica's gates no longer sit on the stage-1 top plates. Each gate node (`gp`, `gm`) carries a hold MIM of about 600 fF to vss and is reset to `vref` while `clk_ra` is low, through one PMOS and one NMOS switch. Nothing of the replica then loads or kicks the top plates. At the fire, the bottom plates of injection MIMs step from vss to vdd:

- V_eq: nine 2 fF units on `gm` (about 36 mV at 1.2 V, estimate), switched out during the null. The replica gate itself adds about 8 fF (estimate), about 1.3% of the node, so V_eq is a ratio of MIMs to within about 0.2% over the corners. V_eq scales with vdd, as V_det does (below), so the gain does not.
- Null: sign and seven magnitude bits. Bits 6 to 3 are 1, 2, 4 and 8 units on the gate node (4 mV a unit); bits 2 to 0 are 1, 2 and 4 units on a sub-node that joins the gate node through one bridge unit, so each sub-node unit is worth about 0.5 mV. The sign selects `gp` or `gm`. The range is about plus or minus 64 mV, over 3 sigma of the replica's estimated 12 to 15 mV as an amplifier with the sizes above.

The null runs at power-up, in the replica's amplifying configuration: its copied switch closed onto its quarter DAC load, its V_eq switched out, its gates reset to `vref` as at amplification. It fires on its own clock, a one-shot from `async_clock` during acquisition and the stage-1 decisions (about 60 ns at 5 MS/s), twice a conversion, with 15 ns a fire so that a near-balanced replica (a few tenths of a millivolt) still decides. It reads its own outputs through a set-reset latch on `fp` and `fm`, not `done`. The sequencer holds the eight null bits and runs the search: seven bisection steps and the eighth step as the majority of three fires, ten fires in five conversions. It then sets `nulled`, after which the foreground trim may be searched. While the null runs, `done` is taken from the bounded stop (below), so the first five conversions still convert.

The residual after the null is about 0.15 mV of sigma from the half-LSB (uniform over 0.5 mV) and about 0.4 mV from the majority of three decisions with 0.7 mV of replica noise (estimate, finding 32), together about 0.45 mV, or 4.5% of V_eq at 3 sigma. The spread between power-ups of one die is the noise term alone, about 3.3% of gain at 3 sigma, which a trim found once does not remove; the model takes it from the replica's `.noise` figure.

## Detection level and trim

V_det is taken as a ratio of the replica's own output drops. The fast side's drop, `vdd - fp`, is compared with k times the slow side's, `vdd - fm`. Two MIM dividers hung from vdd form `xp = vdd - a(vdd - fp)` and `xm = vdd - b(vdd - fm)` with a/b = 1/k, both reset to vdd with the outputs. A small strong-arm sense stage on `xp` and `xm`, built of replica fingers and loaded in the latch's ratio of capacitance to regeneration gm, fires when `xp` crosses `xm` and raises `done`. Its delay is then a fixed number of the replica's own time constants at every corner, so exp(t_delay / tau) is the same factor everywhere instead of the gate delay over tau.

The 3-bit trim switches PMOS-selected segments into the `a` divider, so k moves in geometric steps. Eight codes at 5.4% a step give 1.44 from code 0 to code 7 at every corner, since a MIM ratio does not move with the process. The decode is the present one. Code 0 gives the largest k and therefore the largest gain.

## Bounded stop

A die whose replica never decides, or a null still running, must still hold a residue. A second sense input on `stop` is a delay of about three nominal t_done from the fire, made of a current-starved inverter on `bias` into a MIM, so it scales with the tail current. `done` is the OR of the replica's sense stage and that delay. The held residue on such a die is then wrong by the gain error, but the conversion ends and the next sample is unaffected.

## Mode offset

The cross-coupled NMOS pair is kept from conducting during integration by a pair of source switches between `dm`, `dp` and the pair, opened while the outputs' common mode is above about vdd minus one threshold. A common-mode detector on the outputs (an inverter on the midpoint of two equal MIMs across `outp` and `outm`) closes them. The same detector on the replica closes its own switches, so both regenerate from the same instant. The larger NMOS fingers halve that pair's offset, and the next drawing of the core places both cross-coupled pairs common-centroid with dummies.

## Benches and rows

- `ra_replica`: the core alone, one amplification at the middle trim code, 30 mismatch samples at every corner. Prints `done` in every sample, the amplifier offset left after the null (from trip times at plus and minus V_eq on alternate fires), and the untrimmed gain's mean and 3-sigma spread, which must lie inside the trim's reach. A second deck from a supply ramp counts the conversions until `nulled` rises, at most five.
- `mode_offset` over 30 samples against the plan's 2 mV at 3 sigma.
- `ra_gain`, `ra_temp`, `adc_dc`, `adc_speed`, `adc_startup` and `held_residue` at every corner, and the crossings of the specification's ranges (slow and cold, fast and hot at low supply) once outside CI.

## Costs

- About 60 MOS and 60 MIMs more in `ra_core`, and eight null latches and a counter in the sequencer (about 20 cells).
- About 3 uW more at 5 MS/s from the hold MIMs' reset and the replica's load (estimate), inside the 100 uW limit with the present 62.4 uW.
- The null's ten fires add about 10 ns of simulated activity to each of the first five conversions of a run, so the benches start from a stored null register where the row does not read the null.

## Open questions

- Whether `vref` is a good enough reset level for the replica's gates, since the top plates' common mode at amplification differs from `vref` by a few tens of millivolts after stage 1's one-sided moves.
- Whether the sense stage's kickback on `xp` and `xm` moves the ratio, and by how much over the corners.
- Whether the null can share the acquisition at 10 MS/s, where acquisition is 20 ns.

## After the review

The review (design review, review of the nulled timer plan, rows 36 to 46) showed that the mode-offset source switches stop the latch, that a clocked sense stage cannot wait for a ratio to cross, and that a ratio of output drops neither scales with vdd nor gives geometric steps. Three first cuts then tested the parts of the plan on copies of the tree, each at tt and where stated at ss_cold and ff_hot, without changing the tree's cells:

| Part | What was built | Result | Note |
|---|---|---|---|
| Imbalance and tracking | V_eq as a step on the replica's own gate nodes, which follow the top plates through stage 1 and are averaged before the fire; a quarter copy of the boosted switch into 32 DAC units; trim on V_eq; a bounded stop | untrimmed gain 29.27, 25.27 and 30.60 at tt, ss_cold and ff_hot on `ra_gain` (1.21 to 1, against 2.5 to 1 now), every tt row met; with the latch started through the gate that stops it, 1.05 to 1 on scratch decks, but `valid` then overruns the bench's window at ss_cold | note on the replica timer with a voltage imbalance |
| Offset null | a study copy of the present replica with split gate nodes and a ten-group capacitive DAC with overlap, searched in ten fires by a Python stand-in for the logic | replica offset 29, 57 and 19 mV of sigma at tt, ss_cold and ff_hot; 0.74, 0.97 and 0.61 mV left after the null, set by the quarter replica's own noise (about 0.53, 1.2 and 0.35 mV a fire, estimate); a half-size replica with the latch's 1 um NMOS fingers left 0.28, 0.46 and 0.29 mV after twelve fires, on a noise estimate still to be checked in transient | note on nulling the replica's offset |
| Mode offset | the NMOS pair's gates held at vdd, then released by the replica | with the gates at vdd 0.66 mV sigma over five samples but a compressed law (3 LSB2); with the release 1.27 mV sigma over six samples (-3.63 to +4.01 mV at 3 sigma) and every `ra_gain` tt row met, but the imbalance had to grow and the trim spans only 4% | note on the mode offset |

What the next plan takes from them:
- The voltage imbalance on the replica's gates is the way to track the corners, and the latch must start through the same gate that stops it, so that the stop path's delay cancels.
- The gate nodes should be reset to a generated level at the top plates' expected common mode rather than follow the plates, since 80 fF on each plate lowers the array's attenuation from about 0.87 to about 0.7.
- A quarter replica is too noisy for a 0.5 mV null, and its offset at ss_cold (57 mV of sigma) needs a range of about 250 mV. Doubling every device helped little, because the kit's length error at L = 0.13 um does not shrink with width; the half-size replica with the latch's 1 um NMOS fingers met 0.5 mV at every corner. Its gates must then be reset to a level divided from vref, since the top plates' common mode at the fire follows vref (876 to 877 mV at every corner) and a divider of vdd spread the gain 1.65 to 1.
- The NMOS pair's release must come from a signal that does not carry the replica's mismatch, and the amplifier-only terms of about 1 mV suggest taking the centring decisions in the amplifying configuration, which a bench variant brought to +0.74 and +0.67 mV in two samples.
