# Set-reset latches in the sequencer

## Aim

The first-cut sequencer held 2832 MOS devices, 1408 of them in its 44 flip-flops of 32 devices each. A first attempt replaced every flip-flop that is set once a conversion by a set-reset latch of one `sg13g2_a21oi_1` and one `sg13g2_nor2_1` (10 devices), including the sign and the stage-2 decisions. It failed in the gate-level bench, and its sources were kept out of the tree.

| Version | Flip-flops | MOS devices (`make rtl`) | RTL bench | Gate-level bench |
|---|---|---|---|---|
| First cut | 44 | 2832 | 0 failures | 0 failures |
| Tokens, sign and stage-2 decisions in latches | 25 | 1746 | 0 failures | 36556 failures |
| Tokens and marks in latches, code in latches | 23 | 1686 | 0 failures | 0 failures at three corners |

## Failure of the first attempt

A latch set by a level needs its set condition to last longer than its own loop delay, while a flip-flop only needs its data to hold until the clock edge. In the gate-level run of `make -s logic_bench` with the typical SDF, the 0.25 ns valid pulse of the bench was too short.

- Set by the strobe, the latches of steps 7 to 10 saw a pulse of 80 ps, because ABC made the rising path of the strobe 240 ps slow and its falling path fast.
- Set by `valid & dec` from a shared inverter of `valid_ra`, the sign latch saw its set condition 170 ps late, and `nor2_1` could not raise a sign with its fan-out before the pulse ended.
- With the four `valid & dec` gates instantiated, the extra load on `valid_ra` delayed the stage-1 strobe to 290 ps, after `dec_ra` had fallen, so decision 0 was lost.

The tokens themselves worked, because a token is set by `done & !valid`, which stays true once the valid pulse has ended.

## Latch tokens

We kept the decisions in flip-flops and made only the tokens latches (see the note on the sequencer for the chain). The decisions have since moved to latches of their own, and the marks are now set by the strobes (see the note on decision latches). This section describes the netlist of 1686 devices.

- A stage-1 token is set by either decision register of its step with `valid_ra` low, a level that holds until the clear.
- Steps 7 to 10 have no register that marks them, so a mark latch is set by `valid & token_i` through a buffer of its own, and the next token by the mark with the valid low. The mark's set pulse is the whole valid pulse, not a strobe.
- The latches read the valids through instantiated buffers and inverters, so the strobes keep their own path and ABC cannot move the latch inputs behind shared gates.

`make logic_timing` checks the mark latches with OpenSTA. The set pulse is the valid pulse less the skew of the busy buffer, the loop is the set gate plus the clear gate, and the idle lead is the time by which the idle inverter falls before the mark rises. The figures come from the gate-level netlist with Liberty delays.

| Liberty | Valid pulse | Set pulse | Loop | Margin | Idle lead |
|---|---|---|---|---|---|
| slow, 1.08 V, 125 C | 0.73 ns | 0.729 ns | 0.237 ns | 0.492 ns | 0.236 ns |
| fast, 1.32 V, -40 C | 0.30 ns | 0.300 ns | 0.100 ns | 0.200 ns | 0.097 ns |

Each column gives the worst of the four mark latches. The idle lead was 0.02 ns at the fast corner with `inv_1` on `valid_ra`, where it drives eight latches, so the idle inverters are now `inv_4` and `inv_2` at the same device count.

## Failure of the clear at the slow corner

The first latch netlist took the clear of the latches from an inverter of `clear_n`, which ABC placed behind the load of the 23 flip-flops. In the gate-level run with the slow SDF, 0.73 ns pulse and 1.5 ns settling delay, the thresholds were still non-zero 3 ns after an abort by the rising clock, where the bench checks the acquisition state (12 failures). The clear reached the latches 2.3 ns after the clock and the thresholds settled 0.9 ns later. The latches now take `clear` from one `sg13g2_a21o_2` on `clk`, `out_done` and the inverse of `rst_n`, and the same run passes.

## Steps

Each count below comes from `make rtl` on the sources of that step.

| Step | MOS devices |
|---|---|
| Tokens and marks in latches, ABC's default mapping | 1880 |
| Clear gate of the latches | 1900 |
| `out_done` takes `rst_n` in place of a tie cell | 1896 |
| Code from bits 6 and 5 of the sum minus 3, ABC's `amap` | 1804 |
| Code latches in place of the ten code flip-flops | 1690 |
| Buffers only where two ports share a net | 1686 |

Every step passed `make -s logic_bench` at the three corners.
