# Behavioural model

`pemtrix/model.py` converts a sine near Nyquist (2.401 MHz at 5 MS/s, 0.85 V peak differential, 4096 samples, coherent) through the two stages and the sequencer's code correction, once for each of 20 fixed seeds, and reports the worst SNDR and SFDR. The bench `model` takes its parameters at the corner it is given:

| Parameter | Source |
|---|---|
| Stage-1 weights and unit capacitor | the cell netlist of `s1_dac` (unit size and count of units a bit), and the kit's MIM density |
| Unit mismatch | the kit's MIM matching coefficient over the unit's area |
| Top-plate parasitic | the attenuation from the input to the top plates in the block run |
| kT/C of both stages | the array's and the stage-2 DAC's capacitance from the netlists |
| Latch, stage-2 comparator and interpolator offsets | the kit's Pelgrom coefficient and the input pairs' sizes in the netlists |
| Latch and stage-2 comparator noise | `.noise` on each comparator with its outputs held at reset, integrated over the time to its decision (estimate) |
| Residue gain law with its compression | a cubic through the 13-point held residue grid of `ra_core` at the code of a 27 C trim search |
| Mode offset | the bound of the project row `mode_offset`, taken as 3 sigma |

The mode offset is the one input that no block run of the bench gives, because only the 30-sample mismatch run of `mode_offset` measures it, which costs about 23 CPU-minutes. That run's samples reach -11.26 to +11.30 mV, far beyond the 2 mV bound, so the model is optimistic there. The cross-coupled pairs' offsets and the stage-2 DAC's mismatch are not modelled.

## Figures

`signoff sim signoff/pemtrix.toml model` on the schematic gave:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR, worst of 20 seeds | 55.13 dB | 46.61 dB | 44.12 dB |
| SFDR, worst of 20 seeds | 61.73 dB | 61.05 dB | 57.55 dB |
| Model gain against the transistors' held gain | 33.27 against 32.66 (1.86%) | 21.75 against 21.57 (0.84%) | 45.52 against 44.21 (2.96%) |
| 27 C trim code | 4 | 0 | 7 |
| SNDR with the mode offset at plus or minus 2 mV and the gain off by plus or minus 3% | 54.24 dB | 46.03 dB | 43.58 dB |
| CPU | 312 s | 354 s | 331 s |

At ss_cold and ff_hot the trimmed gain is 21.6 and 44.2 instead of 32, the same miss as `residue_gain_trimmed`, and the residues then over-range stage 2 or fill only two thirds of it.

## Against the plan's budget

The plan budgets 0.85 mV rms of noise and distortion (57 dB) for the worst of 20 seeds, with 0.51 mV of quantisation, 0.18 mV of kT/C, 0.35 mV of latch noise, 0.6% unit mismatch and 3% gain error after trim. At tt the model finds a kT/C of 0.17 mV for stage 1, a latch noise estimate of 0.08 mV, a unit mismatch of 0.63%, and a gain 2% above 32. Its worst seed gives 55.1 dB, 1.9 dB under the budget's 57 dB and 1.1 dB above the specification's 54 dB. The stage-2 comparator's noise estimate of 0.38 mV at the held residue is 0.012 mV at the input, and the budget leaves it out. With the bound of the mode offset and a 3% gain residue the worst seed gives 54.2 dB, so the margin at tt depends on the trim holding its residue under 3%, as the first plan review's finding on the SNDR budget expects.
