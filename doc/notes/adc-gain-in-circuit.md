# Residue gain inside the converter

With the linear-law residue amplifier, the whole converter at tt returned a ramp whose codes are exactly antisymmetric about mid-scale (code k and code 31 - k add to 1023), so the converter has no offset. The errors against the ideal codes grow with the residue instead: about +0.3 LSB where the residue is -0.2 LSB1 and +3.65 LSB at the bin edges near mid-scale, where the ramp's residue reaches 0.49 LSB1. A fit of the stage-2 part of each code against its residue gives a residue gain of 44.6 at the middle trim code, where `ra_gain` gives 36.1 on the same cells. The error at the bin edge that such a gain predicts, (44.6 / 32 - 1) x 16 x 0.49 = 3.1 LSB, is most of the 3.65 LSB seen.

| Run | Trim code | Residue gain | Worst ramp error |
|---|---|---|---|
| `ra_gain` at tt (block bench) | 4 | 36.06 | |
| ramp of 32 conversions at tt, whole converter | 4 | 44.6 (fit over the 32 codes) | 3.65 LSB |
| four trim inputs of the same run | 4 | 41.0 | |

The ramp kept the middle code because the trim fit had the weight of the stage-1 sum wrong. One unit of the sum of the decision weights is one LSB1 (16 codes), since each decision moves the DAC up or down by half its weight, and the fit had taken it as half an LSB1. It then measured the slope of the whole converter, which is 1 by construction, and read a gain of 32 for any residue gain. The unit tests had been written from the same wrong weight. The fit now uses 16 codes a unit, the tests take the level as P - 33.5 LSB1 from the sequencer's decisions, and a fit whose residues span more than two stage-1 steps is refused, which catches a sum off by a factor of two.

The block bench and the converter still disagree by about 20% on the gain at one code. The block bench drives the stage-1 array with every control low, so the latch sees the residue at the top-plate common mode of a DAC that has not moved, while in a conversion the single-sided moves leave the top plates at a common mode that depends on the code. The comparison of the held residue inside a conversion with `ra_gain` at the same input (`held_residue_check`) is the test that will show it, and it is not built yet.

Runs: `signoff sim signoff/pemtrix.toml adc_ramp --corner tt` (schematic), 32 conversions each in its own process, and `ra_gain` at tt from the note on the linear held law.

## The held residue against the block bench

The `held_residue` bench converts two inputs at tt with the middle trim code (3.8 and -6.8 LSB1, residues +0.3 and -0.3 LSB1 after stage 1) and reads the held residue on DAC a 0.1 ns after the stage-2 switches open, before the sequencer moves that DAC. It then runs `ra_core`'s own bench at the same residues and code. In its first run (`signoff sim signoff/pemtrix.toml held_residue --corner tt`, schematic) the converter held +442 and -453 mV where the block bench held +311 and -327 mV, 42% more.

A run of each with the core's nodes saved shows where the difference comes from. The timer trips 4.92 ns after `clk_ra` rises in the converter and 4.53 ns in the block bench, and 0.39 ns more of regeneration is about the 42%. Everything else at the amplifying fire is close: top-plate common mode 0.878 against 0.894 V, tail bias 0.455 V in both, the same input difference. The precharge is not:

| At the amplifying fire, tt | Converter | Block bench |
|---|---|---|
| DAC a top plates | 1.171 V | 1.199 V |
| Latch outputs | 1.179 V | 1.200 V |
| Timer common-mode node `cm` | 0.756 V | 0.740 V |

In the converter the DAC top plates come to `amp` from where stage 2 left them, near 0.44 V, and the latch reset has to lift 285 fF a side by 0.75 V through the switches in the 2.1 ns before `clk_ra` rises. The dip that this charge sharing puts on the latch outputs couples into `cm`, and its weak reset PMOS has not pulled it back to its level when the latch fires, so the timer starts late. In the block bench the top plates start from the last held residue, near 0.7 V, and settle. The gain therefore depends on what the DAC held before, which is a memory from one conversion to the next as well as a gap between the benches.

## Closing the gap

We changed the block bench one step at a time towards the converter and ran `held_residue` at tt after each (schematic, middle code, residues +0.3 and -0.3 LSB1):

| Change | Converter (mV) | Block bench (mV) | Difference |
|---|---|---|---|
| none | +442 / -453 | +311 / -327 | 42% |
| DAC precharge through stage 1 in `s2_sample`, a comparator decision before each amplification in the bench | +362 / -369 | +306 / -293 | 26% |
| the bench's stage-1 controls set to the pattern of stage-1 sum 34, so that the top plates sit at the converter's common mode | +362 / -369 | +328 / -305 | 21% |
| the converter's reference: 5 ohm board source, `vref_decap` and a 100 fF pin | +362 / -369 | +328 / -308 | 20% |
| a second comparator decision 4 ns before the fire | +362 / -369 | +330 / -309 | 20% |
| `clk_ra` through the last two gates of `async_clock` (207 ps edge in the converter, 80 ps from the source) | +362 / -369 | +321 / -301 | 23% |

The precharge and the common mode were real differences and are kept, and so are the reference and the clock edge, because they are what the core sees in the converter. About 20% remains, and `held_residue_check` stays pending with it.

The same runs show where most of the held residue comes from. At `done` the held residue was 225 mV in the block bench and 249 mV in the converter, and it grew by another 45% before the stage-2 switches opened 1.9 ns later (328 and 361 mV). The outputs go on regenerating for about 0.5 ns after `done`, until `stop` has opened the tail and the header. The hold instant is therefore set as much by the delay of the stop path as by the timer, and that delay moves with the corner. The 10% between the benches is already there at `done`, so it comes from the fire up to the trip, which the next runs must take apart node by node.

## Six residues over the span

`held_residue` now converts four more inputs at tt (7.95, -2.35, 1.35 and -8.95 LSB1) beside its two, so that the comparison with the block bench covers the span, and the row takes the worst of the six. The delayed and mixed-view runs keep the two inputs. With `signoff sim signoff/pemtrix.toml held_residue --corner tt --samples 0` (schematic, trim code 4, trtol 7):

| Residue (LSB1) | Converter (mV) | Block bench (mV) | Difference |
|---|---|---|---|
| -0.55 | -420.55 | -468.22 | -10.2% |
| -0.30 | -290.85 | -290.93 | 0.0% |
| -0.15 | -144.61 | -158.49 | -8.8% |
| +0.15 | 136.45 | 167.54 | -18.6% |
| +0.30 | 281.88 | 298.14 | -5.5% |
| +0.55 | 419.99 | 474.45 | -11.5% |

The inputs meant for plus and minus 0.45 LSB1 came out at minus and plus 0.55, because stage 1 took the other side of its last decision there, so the six residues span plus and minus 0.55 LSB1. Near zero the converter holds about 937 mV per LSB1 against 1087 in the block bench (0.86 of it), at plus and minus 0.3 about 0.97, and at the ends about 0.89. The two laws differ in shape as well as in gain, so no single trim code makes them agree, and the cause is still to be found among the differences listed above. `held_residue_check` stays pending with 18.56%.
