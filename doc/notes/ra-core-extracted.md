# Residue amplifier: the drawn core against its schematic

Every bench that holds `ra_core` now simulates the netlist that Magic extracts from the drawn core (capacitance only), with the schematic's estimated wire loads gone from its cells. The wires from the core to the stage-2 DACs (about 40 um of Metal3 each) stay as 4 fF estimates at the converter's top level and in the block bench. The configuration `signoff/ra_core.toml` checks the drawing alone, with its own short bench `ra_core_alone` (the core between top-plate sources and capacitors for the stage-2 load, four comparator decisions and three amplifications at the middle trim code).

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

The set-reset pair of the decision latch had 0.3 um devices, and the drawing put 8 to 12 fF on `qp` and `qm`. At ss_cold the extracted core then took 5.6 ns to raise `valid` and decided two of four inputs wrongly when read 1.8 ns after `clk_ra`. With the pair three times as wide (same ratio, so the same switching level) it takes 1.9 ns (schematic 1.15 ns) and decides all four right. The bench now gives each decision 3 ns, as the converter's clock waits for `valid`.

The replica timer then replaced the common-mode timer (note on the replica timer), and the timer was drawn again.
