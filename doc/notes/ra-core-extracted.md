# Residue amplifier: the drawn core against its schematic

The core is drawn (`layout/ra_core.py`), and `signoff/ra_core.toml` checks it: DRC, LVS, extraction by Magic (capacitance only) and two rows on the core alone. The schematic's estimated wire loads are gone from the core's cells, since LVS refuses ideal elements. The benches of the converter's configuration do not simulate the extraction yet, for the reason in the last section. The wires from the core to the stage-2 DACs (about 40 um of Metal3 each) stay as 4 fF estimates at the converter's top level and in the block bench. The configuration `signoff/ra_core.toml` checks the drawing alone, with its own short bench `ra_core_alone` (the core between top-plate sources and capacitors for the stage-2 load, four comparator decisions and three amplifications at the middle trim code).

## First drawing

The first drawing passed DRC and LVS, but the extracted core did not behave like its schematic. Runs: `signoff sim signoff/ra_core.toml ra_core_alone --corner tt`, with and without `--schematic`, on the one-amplification version of the bench (a single residue of 0.25 LSB1 at the top plates), and `signoff sim signoff/pemtrix.toml ra_gain --corner tt` on the extracted core.

| Figure | Schematic | Extracted, first drawing |
|---|---|---|
| wrong decisions at plus and minus 20 and 5 mV | 0 | 1 (+5 mV read as negative) |
| `t_valid_compare_ns` | 0.69 | 1.49 |
| `t_done_ns` | 4.31 | 7.26 |
| held residue (mV) | 253.7 | 1060 |
| `ra_gain` at tt: trimmed gain, untrimmed gain, linearity | 32.2, 33.2, 0.89 LSB2 (last sign-off) | 98.8 at code 7, 95.2, 16.5 LSB2 |

Two causes:

- The latch's matched nets had unequal wiring: 7.8 fF on `dp` against 9.6 fF on `dm`, 2.0 fF from `inp` to `dm` against 1.1 fF from `inm` to `dp`, and several smaller pairs. That is a systematic offset of more than 5 mV.
- The old timer sensed the outputs' common mode on `cm` through two 20 fF MIMs, and the drawing put 26 fF of wiring on `cm` (9.9 fF to vdd, 3.2 fF to the rising timer node `x`, 2.5 fF to `clk_ra`). The common-mode fall reached the timer at about 60% of its size, so the timer fired 3 ns late and the latch saturated.

The second drawing wires every matched pair as a mirror image and keeps `cm` short (layout note). The extracted core then made no wrong decision, and its timer fired at 5.2 ns with a held residue of 506 mV. A timer node capacitor of 8.5 um in place of 11 um brought the held residue back to 247 mV (the schematic's 254 mV), with `t_done` 4.27 ns.

The set-reset pair of the decision latch had 0.3 um devices, and the drawing put 8 to 12 fF on `qp` and `qm`. At ss_cold the extracted core then took 5.6 ns to raise `valid` and decided two of four inputs wrongly when read 1.8 ns after `clk_ra`. With the pair three times as wide (same ratio, so the same switching level) it takes 1.9 ns (1.15 ns on the schematic with the narrow pair) and decides all four right. The bench now gives each decision 3 ns, as the converter's clock waits for `valid`.

The replica timer then replaced the common-mode timer (note on the replica timer), and the timer was drawn again.

## Replica timer, drawn

The replica's rows sit on the latch's centre line, mirrored, with lines of the same extent for `fp` where only `fm` reaches the imbalance and trim capacitors (layout note). Runs: `signoff sim signoff/ra_core.toml ra_core_alone --corner tt` on the three-amplification bench, extracted and with `--schematic`, and `signoff run signoff/ra_core.toml`.

| Figure | Schematic | Extracted, 9.5 um replica loads | Extracted, 8.6 um replica loads |
|---|---|---|---|
| wrong decisions | 0 | 0 | 0 |
| `t_valid_compare_ns` | 0.52 | 0.77 | |
| `gain` at the middle code | 25.53 | 48.63 | 29.86 |
| `held_0_mv` | 0.0 | -141.2 | -69.1 |
| `t_done_ns` | 4.01 | 4.77 | 4.04 |

The drawing puts 25 fF of wiring on `fp` and 30 fF on `fm`, 4 fF of it between them. That is a sixth of the replica's load, so the replica decides later and the gain rises. With 8.6 um loads the drawn core comes back into the untrimmed band, DRC and LVS pass, and both rows on the core alone are met at all three corners (core_gain at tt only). `fm` still carries 5 fF more than `fp`, from the via stacks of the imbalance and trim capacitors that the lines for `fp` do not copy.

## Why the benches still simulate the schematic

With 8.6 um loads, `signoff sim signoff/pemtrix.toml ra_gain --corner ss_cold` on the extracted core gave no figure. The core held its residue (the first amplification held 0.504 and 0.669 V on the two outputs, `done` 5.3 ns and the switch opening 13.2 ns after the fire), but `valid` never rose after the hold. The decision latch sets a side only when an output falls to about a third of the supply, and at ss_cold the outputs stay near 0.5 V after the switches open. The schematic at ss_cold raised `valid` in every earlier run, so the drawn core's wiring on the outputs or on the decision latch slows the regeneration that must follow the opening. This was found too late in the work to be mended and checked at every corner, so the converter's benches keep the schematic, with 9.5 um loads, and `ra_core_layout` stays in `signoff/pending`.
