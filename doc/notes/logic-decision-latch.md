# Decision latches

The 22 decision registers (both polarities of the seven stage-1 decisions, the sign and seven stage-2 decisions) were `sg13g2_dfrbpq_1` flip-flops of 32 devices each, 704 of the 1686 devices of the sequencer. They are now set-reset latches of three kit gates (12 devices), set while the strobe of their step and their decision are high and cleared by `clear`. The note on the sequencer describes the present design and its margins. Every decision is written once a conversion, so it needs no edge.

A flip-flop only needs its data to hold until the clock edge. A latch set by a level needs its set condition to outlast its own loop, and the decision drops together with its valid, while the strobe still follows the valid. This is what the first version got wrong.

## Failure of the first version

The first version used the two-gate latch of the tokens (`a21oi_1` and `nor2_1`), set by the strobe and `dec` itself. The zero latch of a stage-1 step was set by the strobe and `!(dec_ra | one)`. The strobes were already kit gates, one `nand3b_1` and an inverter a step.

`make -s logic_bench` passed on the RTL and on the fast and slow SDF, but the typical run gave 186504 failures. The first was `d=0000000 d2=0 steps=11 cycle 1: a_neg a_pos is 0000001100000000, expected 0000000000011000`, so the sign of a positive residue was lost and every later threshold was taken for a negative one.

OpenSTA with the typical Liberty and 0.1 ns input transitions showed why. The strobe of the amplifier step rose 0.135 ns after `valid_ra`, and `dec_ra` fell with `valid_ra`, so the sign latch was set for 0.115 ns of the 0.25 ns pulse. Its loop took 0.273 ns, because its output drove the threshold and code logic directly and the clear gate alone took 0.219 ns to rise.

## Fix

- The latches take the decision through a buffer of about the strobe's delay, so their set condition lasts about as long as the valid pulse.
- The output of a latch is an inverter on its set gate, so the loop drives only its own two gates. The loop of the sign latch fell to 0.138 ns at the typical Liberty.
- At the fall of the valid, the zero latch of a stage-1 step is also held off by the buffered decision, which falls after the strobe.

## Steps

Each count comes from `make rtl` on the sources of that step, and each bench result from `make -s logic_bench` on the same sources.

| Step | MOS devices | Gate-level bench |
|---|---|---|
| Decisions in flip-flops | 1686 | 0 failures at three corners |
| Latches set by the strobe and the decision | 1244 | 186504 failures at typical |
| Buffered decisions, latch outputs off the loop | 1318 | 0 failures at three corners |
| Strobes read the next token from the inner node of its latch | 1296 | 0 failures at three corners |
| `active` from the inverter of `rst_n` | 1294 | 0 failures at three corners |
| Marks set by the strobes through two NOR gates, valid buffers removed | 1274 | 0 failures at three corners |

## Left out

- The output inverters of the sign and stage-2 latches could go (16 devices), since those outputs carry a lighter load. In a trial with `nor2_2` clear gates in their place, OpenSTA gave the sign latch a negative margin at the typical Liberty and a 0.25 ns pulse (-0.015 ns, against 0.056 ns with the inverter), so we kept one form for all 22 latches.
- `out_done` stays a flip-flop. A set-reset latch in its place would rise as soon as `rst_n` is released with the clock high, where the bench expects `drdy` low, and a second latch to prevent that would leave a saving of about 10 devices.
- Code latches without reset (`sg13g2_dlhq_1`), opened by `rst_n` low, would save about 16 devices. `dout` would then reach 0 in reset only once the clear had passed the code logic and the open latch, while the bench expects it 1 ns after `rst_n` falls. We did not try it.
- ABC scripts, and a copy of the Liberty with the device count as area, saved at most 12 devices on the netlist of 1318. A rewrite of the thresholds bit by bit saved 4. We kept both as they were.

## Transistor check

`make logic_spice` (tt, 1.2 V, `tests/logic/sequencer_smoke.sp`) still reads 472 after the abort, and so do copies of the deck at ss and ff (see the note on capture). `ctl_p6` follows `valid_ra` by 289 ps at tt against 445 ps with the flip-flops, because the DAC bit now rises with the set gate of its latch. The operating point converged by dynamic gmin stepping at all three corners.
