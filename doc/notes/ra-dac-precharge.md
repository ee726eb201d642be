# Residue amplifier: DAC precharge, memory and load

## First cut

The first conversions on real `s2_dac` loads gave a negative gain, and a repeated residue came out differently after a conversion of the other sign. The DAC top plates still held the previous residue (0.6 to 0.9 V) when `amp` rose, and the latch reset PMOS recharged about 0.5 pF a side through the switches in the 1 ns before `clk_ra` rose. The latch then fired from unequal outputs.

The first cut added PMOS devices of 8 um to vdd on all four DAC nodes and an 8 um equalizer across each DAC, on while `amp` is high and `clk_ra` is low. A plain ngspice run of six conversions at code 4 at tt (schematic) then held 0.289, 0.285, 0.286, -0.377, 0.282 and 0.286 V, so the memory was below 4 mV. These devices put 18 fF on each DAC top plate, against about 2 fF for which the stage-2 DAC unit was sized (see the stage-2 sample-load note).

## Precharge through the switches

The DAC top plates are now precharged through the closed stage-2 switches by the latch reset, and the separate precharge devices are gone. The latch reset PMOS devices are 4 um, and a 4 um equalizer across the latch outputs is on with them. The runs below allow 2 ns from `amp` rising to `clk_ra` rising, a little under the shortest settling delay of `async_clock` (2.13 ns at ff_hot). The gain benches now take 2.9 ns at ss_cold (see the second-cut note).

With the switches and the latch reset alone, a plain ngspice run at tt (schematic, code 4, residues +0.46 and -0.46 LSB1) left 5.9 mV of the previous held residue of 377 mV on DAC A when `clk_ra` rose. That was enough to turn the sign of the next conversion, and every conversion of the `ra_gain` deck at tt followed the sign of the first one. The latch sees the DAC through the switch resistance, so a small difference left on the 285 fF of a top plate keeps driving the latch's own small output nodes.

We put back a small equalizer across each DAC, a PMOS on `pre_b`. With a 1 um equalizer the run at tt left 0.4 mV. At ss_cold `closed` rose 0.7 ns after `amp`, so we made the switch driver faster (`amp_b`, `pass_b` and the `pre_b` gate about twice as wide), and with a 2 um equalizer the run at ss_cold left 0.6 mV. The final equalizer is 1.5 um with one finger, so that both DAC nodes see the same junction. The latch equalizer also has one finger, because a two-finger device put its drain strip on one output and its two source strips on the other.

The stage-2 switches sit at their DACs with the top plate on the shared middle drain of each two-finger device. The 40 um run from the core is on the latch side, where 8 fF a side hardly matters next to the DAC load, and a 10 um stub of 1 fF reaches each top plate.

## Load on a DAC top plate

We measured the load as the stage-2 sample-load note does: `s2_sample` alone at tt, `amp`, `done` and `clk` low, the DAC nodes at 0.75 V DC, and the imaginary part of the current of a 1 V AC source on `outp_a` at 100 MHz, the other DAC nodes held at DC. The run is a plain ngspice run on the schematic.

| Configuration | Load on `outp_a` |
|---|---|
| First cut (8 um precharge and equalizer, 2 um and 4 um switches, 4 fF of wire) | 18.1 fF |
| Switches only, 2 um and 4 um, at the DAC with a 1 fF stub | 4.4 fF |
| Switches only, 1.5 um and 3 um | 3.6 fF |
| Switches 1.2 um and 2.4 um, 1.5 um equalizer (final) | 4.2 fF |

The final load is 4.2 fF: 1 fF of wire, about 2.2 fF of switch and about 1 fF of equalizer. This is above the 2 to 3 fF aimed at. Smaller switches leave the DAC further behind the latch at ss_cold (150 mV behind at the trip in the run above), and a smaller equalizer leaves more memory, so the trade has to be settled together with the gain law (see the second-cut note).

## Precharge through stage 1

Inside a conversion the DAC top plates come to `amp` from where stage 2 left them, near 0.44 V, and not from a held residue as in the block bench. The latch reset then had 2.1 ns to lift 285 fF a side by 0.75 V through the switches, and at the amplifying fire the top plates were still 29 mV low and the timer's `cm` node 16 mV high (note on the residue gain inside the converter). The gain so depended on what the DACs held before.

`s2_sample` now has a small latch that the first stage-1 decision sets (`clk` rising while `amp` is low) and `amp` clears, and four 1 um PMOS devices to vdd on the DAC nodes that it turns on. They have the whole of stage 1, about 25 ns. Their drain junctions add an estimated 0.5 fF to each top plate, from the drain area and perimeter; the load has not been measured again. `clk_ra` falls before `amp` does, so the latch cannot set during stage 2.

In the `held_residue` run at tt (schematic), the top plates and latch outputs were at 1.201 V and `cm` at its level when the latch fired, as in the block bench, and the held residue in the converter fell from +442 / -453 mV to +362 / -369 mV for residues of +0.3 / -0.3 LSB1.

The block bench makes a comparator decision at the end of each period, which sets the precharge 7.5 ns before the next `amp`, and a second one 4 ns before the amplifying fire, as stage 1's last decision comes in the converter.
