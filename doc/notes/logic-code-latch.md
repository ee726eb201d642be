# Code latches

The ten code flip-flops took 320 devices for a value that is written once a conversion, so we replaced them by `sg13g2_dlhrq_1` latches of 20 devices. Two versions failed before the present one, which the note on capture describes.

## Gate opened by the delayed clock

The first version opened the latches from the delayed capture clock until `out_done` rose, through one `sg13g2_nand3b_1`. Its window was only the clock-to-Q time of `out_done`. In the gate-level run of `make -s logic_bench` with the fast SDF and a 0.30 ns valid pulse, `dout` stayed at 0 after most conversions (16162 failures, for example 0 where 472 was expected). The window of about 0.1 ns was shorter than the gate's own delay, and Icarus dropped it as an inertial pulse. The typical and slow runs passed.

We now open the latches from the rise of `out_clk` itself, so the window also holds the delay cell. The gate still closes at once when `out_clk` falls, before `out_done` is reset.

## Clear held until the gate closed

The second version cleared the state on `clk & out_done & capture_n`, an AND of `out_done` and the latch gate in kit cells, so that the clear could not start before the latches had closed. It passed the bench at all three corners with 1696 devices. But the operating point of `tests/logic/sequencer_smoke.sp` at tt no longer converged by gmin stepping, and `make logic_spice` stopped on the warning.

| Netlist, operating point alone at tt | Converged by | Analysis time |
|---|---|---|
| Clear on `out_done` and the latch gate | source stepping | 18.2 s |
| Same netlist with that AND gate's output replaced by `out_done` | dynamic gmin stepping | 3.3 s |
| Ten code flip-flops (1804 devices) | dynamic gmin stepping | 3.6 s |

These runs were `op` copies of the smoke deck in a scratch folder, on the transistor netlist of the kit's cells. Both versions have the same logic levels at the operating point, so we did not find why the extra path defeats gmin stepping.

We now clear on `clk & out_done` as the first cut did, and the latch gate closes through one stage of `sg13g2_nor2b_1` on its direct input. `make logic_timing` gave a hold margin of 0.37 ns at the fast Liberty and 0.86 ns at the slow one with the decisions in flip-flops, and gives 0.18 ns and 0.40 ns with the decision latches. The smoke deck reads the captured code after the clear at tt, ss and ff (see the note on capture).
