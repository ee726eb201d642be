# Held residue in the stage-2 bench

The bench `stage2_tran` charges both DACs through a stand-in of `s2_sample` and then opens it. Two first runs of `signoff sim signoff/pemtrix.toml stage2_tran` (schematic) held the wrong residue.

- With a 2 kohm source and 3 ns of settling the tops held 8.05 LSB2 instead of about 10.5 at tt, because both DACs together take a time constant of about 1 ns. We lowered the source to 1 kohm and moved the end of the ramp to 3 ns, which leaves 5 ns to settle.
- At ss_cold the CMOS stand-in switch held 4.8 LSB2 with a common mode of 0.68 V, far from the 0.54 V it was driven to. Near mid-rail at 1.08 V neither device of the switch conducts well. We drive the stand-in's gates 0.4 V beyond the rails, since the switch and its drive belong to the residue amplifier core, and the bench only needs a held residue with the right parasitic. The held residue is now 10.54 to 10.58 LSB2 at all three corners.

The bench counts a held residue outside 10 to 11 LSB2 as a decision error, because the codes it steps through are those of that interval.

## Through the real switch

The stand-in is gone. Each copy of stage 2 now takes its held residue through its own `s2_sample`, whose inputs are the held-residue sources (the latch outputs in `ra_core`). The bench drives `clk_ra`, `amp` and `done` in the converter's order: a stage-1 decision with `amp` low sets the DAC precharge, `amp` rises at 1 ns, `clk_ra` at 3 ns while the sources fall to the held levels, `done` at 6 ns, and `clk_ra` falls at 11 ns (the sources return to vdd with the latch reset) before `amp` at 11.5 ns. `stop`, `stop_b` and `closed` load gates the size of the latch's tail switch, its header and the decision latch. The stage-2 cycles start 6 ns later than before, and every figure keeps its name.

A third `s2_sample` with ideal held levels at its inputs gives the switch resistance. Each side has 10 kohm from a source 50 mV above its input into one switch, and the resistance is read from the drop across the switch as `pass` starts to fall, with the boosted gates still up. `open_error_mv` is the top-plate difference of DAC A less the difference at the switch inputs at that instant.

The runs were `signoff sim signoff/pemtrix.toml stage2_tran --corner CORNER` at tt, ss_cold and ff_hot (schematic), and the same at the three corners on the deck with the stand-in for comparison.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `switch_ron_p_ohm` (input 0.15 V above mid-rail) | 237 | 333 | 202 |
| `switch_ron_m_ohm` (input 0.15 V below mid-rail) | 213 | 284 | 189 |
| `gate_drive_p_v` (boosted gate above its input) | 1.065 | 0.975 | 1.152 |
| `open_error_mv` | -0.12 | -0.13 | -0.09 |
| `open_delay_ns` (`done` to `closed` falling) | 1.88 | 2.46 | 1.66 |
| `held_lsb2` (10.55, 10.58, 10.54 with the stand-in) | 10.406 | 10.427 | 10.377 |
| `dac_step_lsb2` (1.000, 1.003, 0.997 with the stand-in) | 0.987 | 0.991 | 0.983 |
| `dac_lsb_step_lsb2` (1.006, 1.007, 1.003 with the stand-in) | 0.992 | 0.995 | 0.989 |
| `decision_errors` | 0 | 0 | 0 |

So the boosted switch holds the residue at ss_cold, and the DACs have settled onto the switch inputs to within 0.13 mV when the switches open. The resistance stays under 400 ohm at every corner, with the least margin on the upper side at ss_cold (333 ohm), where the body effect raises the threshold. During regeneration the latch outputs sit higher. Plain ngspice runs of the same deck with the measuring copy's inputs moved to 0.2 and 0.4 V below vdd gave 261 and 242 ohm at tt, 370 and 332 ohm at ss_cold, and 218 and 208 ohm at ff_hot, so at ss_cold the upper side comes within 8% of 400 ohm.

The held residue now comes out 0.07 to 0.12 LSB2 (0.7 to 1.2%) under the 10.5 LSB2 that the sources hold. At tt, 0.9 mV of that is the sources' own 1 kohm settling and 1.7 mV appears as the switches open, most likely because the two switches carry different channel charge at their two input levels. A loss in proportion to the residue acts as a small gain error, which the trim takes up. The real switch also adds load to each top plate, so one DAC step is 1.3% short of an LSB2 at tt against the 1% that the DAC is scaled for (note on the DAC step against the load of `s2_sample`). The unit has not been set again.
