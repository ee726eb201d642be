# Stage 2, first cut

Stage 2 is two `s2_dac` arrays (A and B), a comparator `s2_comp` on each and the interpolating comparator `s2_interp` across both. All figures below come from schematic runs with junction areas and the estimated wire loads in the cells.

## DAC

Each top plate has an up array, whose bottom plates rest at vss, and a down array, whose bottom plates rest at vref. Both are binary, with 1, 2, 4, 8 and 16 units for bits 0 to 4. `pos_j` takes the down capacitors of bit j on `topp` to vss and the up capacitors of bit j on `topm` to vref, and `neg_j` does the same to the other two arrays. A threshold T therefore moves `topp` down and `topm` up by T/2 LSB2 each and leaves the common mode where the residue amplifier held it.

One step is one LSB2 only when the whole top plate is 64 units, so the 62 moving units leave exactly two units for the parasitic. The unit is therefore set by the parasitic, not by the minimum MIM.

| Top-plate load | Estimate |
|---|---|
| `s2_comp` input device | 3.1 fF |
| `s2_interp` input device | 3.1 fF |
| `s2_sample` switch junctions | 2 fF |
| Wire (`cw_topp`, `cw_topm`) | 1 fF |
| Parasitic, from the measured step | 8.9 fF |
| Unit (1.67 um square) | 4.45 fF |
| Whole top plate | 285 fF |

The bottom plates are driven by inverters between vref and vss whose PMOS sits in its own well at vref, so a logic high at vdd holds it off. The true inputs come straight from the sequencer and the complements from a vdd inverter in the DAC.

## Comparators

`s2_comp` is a strong-arm latch with an NMOS input pair. The lv NMOS still has about 0.1 V of gate drive at a 0.45 V common mode at ss_cold, which the PMOS does not have at 0.8 V (see the note on the input pair). The input devices are 1.2 um by 1.2 um, narrow to keep the top-plate load down and long enough for 3.3 mV of Vt sigma. While `clk` is low the latch nodes, the pair's drains and the tail are precharged to vdd, so both outputs are low and the pair is off. `outp` and `outm` are single inverters on the latch nodes, and `valid` is their OR, so it rises after the decision is on the outputs.

`s2_interp` is the same circuit with two equal pairs on one tail of twice the width. Each of its pairs loads a DAC exactly as `s2_comp` does, so both DACs carry the same parasitic and the threshold is the midpoint of the two.

A plain ngspice run of one `s2_comp` on 130 fF loads gave the following delays from `clk` to `valid` for a 1 mV input (schematic).

| Corner | 0.45 V common mode | 0.6 V | 0.8 V |
|---|---|---|---|
| tt | 2.10 ns | 0.95 ns | 0.64 ns |
| ss_cold | 3.19 ns | 1.54 ns | 1.22 ns |
| ff_hot | 1.70 ns | 0.89 ns | 0.51 ns |

## Results

`stage2_tran` holds +10.5 and -10.5 LSB2 on two copies of stage 2 through a stand-in of `s2_sample` and steps the codes of cycles 1, 2a and 2b for those residues. It checks all nine decisions of each copy against the expected ones. `s2_comp` finds the offset of one comparator on its DAC by a binary search of 13 steps over plus and minus 60 mV, with the top plates fed through 1 Mohm so that they float during a decision.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `dac_step_lsb2` (A, 24 LSB2 move) | 1.0002 | 1.0027 | 0.9971 |
| `dac_lsb_step_lsb2` (A, 12 to 11) | 1.005 | 1.007 | 1.003 |
| `held_lsb2` | 10.547 | 10.578 | 10.542 |
| `decision_errors` (18 decisions and the held window) | 0 | 0 | 0 |
| `d2_lsb2`, `neg_d2_lsb2` | 10, -11 | 10, -11 | 10, -11 |
| `kick_diff_mv` (after a decision on 0.38 V) | -0.32 | -0.30 | -0.35 |
| `kick_cm_mv` (during a decision) | 73 | 55 | 94 |
| `stage2_vdd_uw` at 5 MS/s | 3.42 | 2.45 | 5.11 |
| `stage2_vref_uw` at 5 MS/s | 0.89 | 0.96 | 0.82 |
| Offset sigma, 30 samples | 5.92 mV | 5.48 mV | 6.54 mV |
| Offset sigma, 3 samples (`--samples 3`) | 4.54 mV | 4.12 mV | 4.29 mV |

The 30-sample figures come from plain ngspice runs of the signoff deck of `s2_comp` with seeds 1 to 30, two at a time. They meet the specification's 12 mV at every corner, and ff_hot is 0.5 mV over the 6 mV budget.

The runs were made with these commands from the project root.

- `signoff sim signoff/pemtrix.toml stage2_tran --corner tt` (and `ss_cold`, `ff_hot`)
- `signoff sim signoff/pemtrix.toml s2_comp --corner tt --samples 3` (and `ss_cold`, `ff_hot`)

## Open items

- Each latch output drives two top plates of 285 fF, which is more than twice what a 2 fF unit would give. Every femtofarad of parasitic costs 32 fF of array, so the residue amplifier's load and the comparator input devices have to be traded together.
- The common mode of the top plates dips by 55 to 94 mV during a decision, as the input pairs take their channel charge. It returns in the reset phase and is included in every run above, but it slows a decision at a low common mode.
- At a 0.45 V common mode at ss_cold a 1 mV decision takes 3.2 ns, so three firings of stage 2 fit in 20 ns only if the held common mode stays near 0.5 V or above.
- Offset sigma at ff_hot is 6.54 mV against a budget of 6 mV.
- The bench's sampling switch is a stand-in with gates driven 0.4 V beyond the rails. The held residue through the real `s2_sample` is not simulated here.
- The present `s2_sample` puts about 18 fF on each top plate rather than 2 fF, which would make the step about 0.95 LSB2 (see the note on the sample load).
