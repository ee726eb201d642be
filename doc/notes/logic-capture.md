# Sequencer output capture

## Design

The code is captured on `out_clk = finished | clk`. Ten `sg13g2_dlhrq_1` latches follow the corrected code from the rise of `out_clk` until `out_done` rises, and then hold it. `out_done` is a flip-flop that takes a 1 on the delayed `out_clk`, is held in reset while `out_clk` is low, and drives `drdy`. The conversion state (tokens, marks and decision latches) is cleared by `clk & out_done` or by `rst_n`, so an abort by the rising clock captures the partial code first and clears the state only after `out_done` has risen. The first cut held the code in ten flip-flops on the delayed clock instead.

## Failure

Because `out_done` is reset by `!clk & !finished`, which is `!out_clk`, its reset is released by the same transition of `out_clk` that clocks it. In the first netlist the clock reached the flip-flop directly and the release went through an AND gate with `rst_n`, so the clock edge came first and `out_done` stayed low.

We saw this in the gate-level Icarus run of `make -s logic_bench` on a copy of the project without the delay cell, with SDF delays from the typical Liberty. `drdy` never rose after cycle 2b, so the conversion state was never cleared and every later conversion failed too.

| Run (netlist with typical Liberty delays) | failures | unknown_outputs |
|---|---|---|
| Capture clock taken straight from `out_clk` | 442007 | 0 |
| Capture clock through `sg13g2_dlygate4sd3_1` | 0 | 0 |

The RTL run passes either way because its zero-delay events happen to release the reset first. The gate-level run with the kit's models and no SDF fails like the first row, so the gate-level bench is annotated with SDF.

## Fix

The `out_done` flip-flop is clocked by `out_clk` through one `sg13g2_dlygate4sd3_1`, while its reset is released by `out_clk` itself. From the SDF of the typical Liberty the delay cell takes 0.45 to 0.47 ns, against a recovery time of 0.10 ns for `sg13g2_dfrbpq_1`.

## Code latches

The latch gate is `out_clk & !out_done`, one `sg13g2_nor2b_1` with `out_done` on its direct input. It closes at once when `out_clk` falls, before `out_done` is reset, so the cleared state never reaches `dout` at the sampling edge. It is open for the delay cell plus the clock-to-Q time of `out_done`, so the code has settled well before it closes. Only `dout0` depends on a3, b3 and i3, and it follows token 11 by the valid pulse, the OR gate, the delay cell and the clock-to-Q time.

The hold of the latches is a race from the rise of `out_done`. The gate closes through one stage, while the earliest change of the data passes the clear gate, the loop of a decision latch (its clear gate, its set gate and its output inverter) and the code logic. `make logic_timing` sums these arcs from the Liberty. The figures come from OpenSTA on the gate-level netlist.

| Liberty | Earliest data change | Gate closed | Hold | Margin |
|---|---|---|---|---|
| slow, 1.08 V, 125 C | 0.780 ns | 0.201 ns | 0.175 ns | 0.404 ns |
| fast, 1.32 V, -40 C | 0.331 ns | 0.085 ns | 0.071 ns | 0.175 ns |

With the decisions in flip-flops the margins were 0.857 ns and 0.374 ns, because the reset arc of `sg13g2_dfrbpq_1` is slower than the clear of a latch.

After a reset with the clock high, the latches are open and show the code of the cleared state, which is 0, until the clock falls.

The delay cell is instantiated in `rtl/sequencer.sv` and kept through synthesis. ABC is not allowed to use delay cells anywhere else.

## Transistor check

The netlist deck `tests/logic/sequencer_smoke.sp` (`make logic_spice`, tt, 1.2 V, sequencer netlist with 5 fF loads) resets the sequencer, makes one decision and aborts with the rising clock. Its `dout` is read after the clear, so it also checks the hold of the code latches with real reset arcs. The figures below come from the transistor netlist of the kit's cells. The ss and ff columns come from copies of the deck in a scratch folder with `mos_ss` at 1.08 V and 125 C and `mos_ff` at 1.32 V and -40 C.

| Figure | First cut, tt | Latches, tt | Latches, ss | Latches, ff | Decision latches, tt | Decision latches, ss | Decision latches, ff |
|---|---|---|---|---|---|---|---|
| `en_ra` after the falling clock | 185 ps | 204 ps | 315 ps | 135 ps | 145 ps | 241 ps | 86 ps |
| `ctl_p6` after `valid_ra` | 439 ps | 445 ps | 685 ps | 297 ps | 289 ps | 454 ps | 200 ps |
| `drdy` after the rising clock (abort) | 765 ps | 634 ps | 992 ps | 431 ps | 635 ps | 995 ps | 430 ps |
| `drdy` fall after the next falling clock | 423 ps | 441 ps | 696 ps | 292 ps | 445 ps | 697 ps | 295 ps |
| `dout` after the abort | 472 | 472 | 472 | 472 | 472 | 472 | 472 |

472 is what the reference model gives for one decision of 1.

## Open points

- OpenSTA writes zero for the reset-to-Q arc of `out_done` in the SDF. The decisions are now cleared through ordinary gate arcs, which the SDF carries, so the gate-level run sees the clear that reaches the code latches at its Liberty delay.
- Icarus ignores timing checks. The run shows the order of the events, not the recovery margin, so the OpenROAD flow must time the recovery of `out_done` at the slow and fast corners.
