# Sequencer

The sequencer is `rtl/sequencer.sv`, with the set-reset latches of `rtl/set_latch.sv`. It is synthesised by `scripts/synth_sequencer.tcl` to sg13g2_stdcell with the typical Liberty and written as the SPICE subcircuit `sequencer` in `build/rtl/sequencer.sp` by `scripts/netlist_spice.py`, which keeps the port order of the block table and the pin order of the kit's cell subcircuits. `make rtl` builds both netlists and the SDF files of the typical, slow and fast Liberty for the gate-level bench.

Synthesis maps for area with ABC's `amap`, because the netlist's cost in ngspice is its device count. The latches, the strobes, the valid inverters, the decision buffers, the clear gate and the capture gates are kit cells instantiated in the RTL, so that ABC can neither merge them with other logic nor reorder them.

## Token chain

Step 0 is enabled by `active = rst_n & !clk`, and a token latch enables each later step. The strobe of step i is `valid & token_i & !token_(i+1)`, and it sets the decision latches of that step. A token is a set-reset latch of two kit gates, cleared by `clear`. It is set by a level that holds until the clear, once the step has registered and its valid has fallen.

| Step | Valid | Decision latches | Token i+1 set by |
|---|---|---|---|
| 0 to 6 | `valid_ra` | one for `dec_ra = 1` and one for `dec_ra = 0` | either latch of the pair, with `valid_ra` low |
| 7 | `valid_ra & done` | sign s | mark latch 7, with `valid_ra` low |
| 8 | `valid_s2` | a1, b1, i1 | mark latch 8, with `valid_s2` low |
| 9 | `valid_s2` | a2 | mark latch 9, with `valid_s2` low |
| 10 | `valid_s2` | a3, b3, i3 | mark latch 10, with `valid_s2` low (token 11 is `finished`) |

A stage-1 step is marked by its own pair of latches, since exactly one of them takes a 1. The sign and the stage-2 decisions can all be 0, so steps 7 to 10 each have a mark latch of two NOR gates, set by the strobe of that step (which holds `done` for step 7).

Each strobe is one `nand3_1` (`nand4_1` for step 7) and an inverter. It reads the inverse of the next token from the inner node of that token's latch, the output of its set gate. That node differs from the inverse of the token only while the latch's set condition holds, which needs the valid low, so the strobe cannot open early.

The token latches read the low valids through inverters of their own, `inv_4` for `valid_ra` and `inv_2` for `valid_s2`, so that they fall well before a mark can rise (the idle lead below).

Both polarities of a stage-1 decision are latched so that the DAC bit moves at the rising strobe. A decision that is never made leaves both latches at 0, and it reads as 0 in the code.

The enables are `en_ra = active & !token_8`, `amp = active & token_7 & !token_8` and `en_s2 = active & token_8 & !token_11`. The low clock is part of `active`, so an abort stops them at once.

## Decision latches

A decision latch is a set-reset latch of `a21oi_1` and `nor2_1`, set while its strobe and its decision are high and cleared by `clear`. Its output is an inverter on the set gate, so that the load of the DAC and the code logic stays off the loop. The output follows the set inputs at once and holds once the loop has closed.

The decision rises and falls with its valid, while the strobe follows the valid by two gates. The latches therefore take the decision through a buffer of about the strobe's delay (`buf_4` for `dec_ra`, which drives fifteen inputs, and `buf_1` for the stage-2 decisions), and their set condition lasts about as long as the valid pulse. It must outlast the loop of the latch.

The latch for a 0 is set by the strobe and `zero_ready = !(dec_ra | dec_ra_late | one)`, one `nor3_1` for each step.

- At the rise, `dec_ra` itself blocks `zero_ready` one gate after it rises, while the strobe is still two gates away (the head start in the table below).
- At the fall, `dec_ra` drops while the strobe is still high. The latch for a 1 is set by then, and the buffered decision keeps `zero_ready` low until the strobe has fallen (the lag below).

A decision must therefore be settled within that head start after its valid rises, and it must hold until the valid falls. The note on decision latches gives the versions that failed and the shortest valid pulses.

## Timing

`make logic_timing` computes every margin from the Liberty with OpenSTA, with a 0.1 ns input transition and the valid pulse that `async_clock` gives at that corner. Each column gives the worst latch of its group.

| Figure | Slow, 1.08 V, 125 C, 0.73 ns pulse | Fast, 1.32 V, -40 C, 0.30 ns pulse |
|---|---|---|
| Mark latches, set pulse less loop | 0.455 ns | 0.179 ns |
| Mark latches, idle lead | 0.318 ns | 0.135 ns |
| Decision latches, set pulse less loop | 0.388 ns | 0.152 ns |
| Zero latches, set pulse less loop | 0.445 ns | 0.174 ns |
| Zero latches, lead of `dec_ra` over the strobe | 0.111 ns | 0.049 ns |
| Zero latches, lag of the buffered decision behind the strobe | 0.201 ns | 0.095 ns |
| Code latches, hold margin | 0.404 ns | 0.175 ns |

The set pulse of a decision latch is the valid pulse, less the later rise and plus the earlier fall of its strobe and its buffered decision. The loop is the delay of the set gate for a rising strobe plus that of the clear gate for a falling input.

## Thresholds and code

The thresholds are zero before cycle 1. Each is given as `pos` for T >= 0 and `neg = -T` for T < 0. With `q = 8 * count_1 - (s ? 0 : 32)` every magnitude is a bit pattern of `count_1 = a1 + b1 + i1` and a2, and a negative sign takes the complements of those bits.

| Step | Magnitude of T_A | Magnitude of T_B |
|---|---|---|
| Cycle 1 | 11000 | 01000 |
| Cycle 2a | `{c1, c0, 100}` | 01000 |
| Cycle 2b | `{c1, c0, a2, 1, 1}` for s = 1, `{!c1, !c0, !a2, 0, 1}` for s = 0 | `{c1, c0, a2, 0, 1}` for s = 1, `{!c1, !c0, !a2, 1, 1}` for s = 0 |

Here c1 and c0 are the bits of `count_1`.

The code follows `2 * code + e = 32 * D1 + D2 + 1024` (D1 in LSB1), clipped to 0 to 1023. With P the sum of the weights 32, 16, 8, 4, 4, 2 and 1 of the stage-1 decisions of 1, this is `32 * (P + s + c1 - 3) + 16 * !c1 + 8 * c0 + 4 * a2 + count_2b`. The code is therefore `P + s + c1 - 3` in its upper six bits, then `!c1`, `c0`, a2 and the majority of a3, b3 and i3. The sum minus 3 lies from -3 to 66, so its bit 6 marks a clipped code and its bit 5 tells which end. We checked this form against the reference model over all 128 stage-1 vectors and all 64 values of D2 in the bench.

## Output capture

The code is held in ten `sg13g2_dlhrq_1` latches, which are open from the rise of `out_clk = finished | clk` until `out_done` rises, and reset by `rst_n`. `out_done` is a flip-flop clocked by `out_clk` through one `sg13g2_dlygate4sd3_1` and held in reset while `out_clk` is low, and `drdy` is `out_done`. The conversion state is cleared by `clk & out_done` or by `rst_n`, so an abort captures the partial code first. See the note on capture for the timing.

## Size

From `make rtl` on the current sources, which counts the MOS devices of the kit's cell subcircuits in the netlist:

| Item | First cut | Latch tokens | Now |
|---|---|---|---|
| Cells | 272 | 175 | 229 |
| MOS devices in `build/rtl/sequencer.sp` | 2832 | 1686 | 1274 |
| Flip-flops (`sg13g2_dfrbpq_1`) | 44 | 23 | 1 |
| Code latches (`sg13g2_dlhrq_1`) | 0 | 10 | 10 |
| Token and mark latches (two gates each) | 0 | 15 | 15 |
| Decision latches (three gates each) | 0 | 0 | 22 |

The one flip-flop is `out_done`. The decision latches are the 14 stage-1 latches, the sign and the seven stage-2 decisions. Buffers remain on output bits that are equal by construction (for example `a_pos0`, `a_pos1` and `b_pos0`), because a SPICE port cannot share a net with another port.

## Verification

`make -s logic_bench` runs `tests/logic/sequencer_tb.sv` on the RTL and on the gate-level netlist with SDF delays of three Liberty corners, and prints `failures` and `unknown_outputs` summed over all four runs. It converts all 128 stage-1 vectors with all 64 values of D2 and checks every `ctl`, threshold and enable at each step, then aborts a conversion after each of the 11 steps, withholds `done` in the amplifier step and resets during a conversion. The reference model `tests/logic/sequencer_reference.sv` is a plain function of the decisions. `dec` is held until its valid falls.

| Run | Liberty | Valid pulse | Settling delay | failures | unknown_outputs |
|---|---|---|---|---|---|
| RTL | none | 0.25 ns | 1.0 ns | 0 | 0 |
| Gate level | typical, 1.2 V, 25 C | 0.25 ns | 1.0 ns | 0 | 0 |
| Gate level | fast, 1.32 V, -40 C | 0.30 ns | 1.0 ns | 0 | 0 |
| Gate level | slow, 1.08 V, 125 C | 0.73 ns | 1.5 ns | 0 | 0 |

The pulses of the fast and slow runs are those that `async_clock` gives at ff_hot and ss_cold. `make logic_timing` checks the latches against the slow and fast Liberty with OpenSTA (see Timing above).
