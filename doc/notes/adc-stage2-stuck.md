# Stage-2 result stuck in whole conversions

In the first full sign-off run the whole converter returned codes whose stage-2 part did not follow the input. The three ramp processes that ran through gave codes that step by exactly 32 a conversion, while the input steps by 2.019 LSB1 (32.3 codes), so the error drifts linearly within each process:

| Ramp process | Codes | Error, LSB |
|---|---|---|
| 1 | 266, 298, 330 ... 490 | -3.2 to -5.3 |
| 2 | 533, 565, 597 ... 757 | +5.3 to +3.2 |
| 3 | 789, 821, 853 ... 1013 | +2.9 to +0.7 |

Working back through `2 * code + e = 32 * D1 + D2 + 1024`, D2 is 4 or 5 in every conversion of process 1 and -6 or -5 in processes 2 and 3. That is the decision pattern of a held residue fixed near +4.5 or -5.5 LSB2: sign, then no cycle-1 threshold passed, then the quarter's centre. The eight DC inputs of `adc_dc` show the same thing, with errors of up to half an LSB1 (16 LSB) that follow the stage-1 quantisation.

In the same run, `ra_gain` holds a residue proportional to the input on the same blocks, and every conversion ends with `drdy` before the next clock edge (`adc_speed` gives 98.7 ns at ss_cold and 0 C). So the residue amplifier and stage 2 work on their own benches, and something in the whole converter keeps the held residue from reaching the stage-2 comparators, or keeps it constant. Candidates that have not been checked yet: the time from `amp` to the amplifier's firing as `async_clock` gives it, the state of the stage-2 DACs when `s2_sample` closes, and the order of `clk_s2` against the thresholds that the sequencer sets.

Runs: `make test` on a clean clone, `build/signoff/pemtrix/spec/adc_ramp/tt` and `adc_dc/*` (schematic).

## Cause and fix

Two faults together held stage 2 still. The DAC equalizers in `s2_sample` were on whenever `amp` was high and `clk_ra` low, and in the converter `clk_ra` falls after the hold while `amp` is still high, so they cleared most of the held residue before cycle 1 moved the DACs. The equalizers now take `pass`, which is low once the switches have opened. The residue amplifier also held a comparator's output, because its stage-2 switches were too resistive and its timer fired on the faster output; the note on the linear held law describes that fix. In the next full sign-off run the ramp at tt gave codes that follow the input, with a worst error of 2.27 LSB against 3 (`adc_ramp`, schematic).
