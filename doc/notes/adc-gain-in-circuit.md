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
