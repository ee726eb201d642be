# Set-reset latches in the sequencer

## Aim

The sequencer netlist holds 2832 MOS devices, 1408 of them in its 44 flip-flops of 32 devices each. We tried to replace every flip-flop that is set once a conversion by a set-reset latch of one `sg13g2_a21oi_1` and one `sg13g2_nor2_1` (10 devices), and to rewrite the code correction as `32 * (P + s + count_1[1] - 3)` plus a remainder of plain bits. The rewrite kept the stage-1 decision flip-flops, the ten `dout` flip-flops and `out_done`.

| Version | Flip-flops | MOS devices (`make rtl`) | RTL bench | Gate-level bench |
|---|---|---|---|---|
| Committed sequencer | 44 | 2832 | 0 failures | 0 failures |
| Tokens, sign and stage-2 decisions in latches | 25 | 1746 | 0 failures | 36556 failures |

The sources of the second row are kept out of the tree, so the committed sequencer is still the one in `rtl/sequencer.sv`.

## Failure

A latch set by a level needs its set condition to last longer than its own loop delay, while a flip-flop only needs its data to hold until the clock edge. In the gate-level run of `make -s logic_bench` with the typical SDF, the 0.25 ns valid pulse of the bench was too short.

- Set by the strobe, the latches of steps 7 to 10 saw a pulse of 80 ps, because ABC made the rising path of the strobe 240 ps slow and its falling path fast.
- Set by `valid & dec` from a shared inverter of `valid_ra`, the sign latch saw its set condition 170 ps late, and `nor2_1` could not raise a sign with its fan-out before the pulse ended.
- With the four `valid & dec` gates instantiated, the extra load on `valid_ra` delayed the stage-1 strobe to 290 ps, after `dec_ra` had fallen, so decision 0 was lost.

The tokens themselves worked, because a token is set by `done & !valid`, which stays true once the valid pulse has ended.

## Next steps

- Keep the decisions of the sign and stage 2 in flip-flops, and make only the tokens latches. By the device counts of those cells this gives about 1900 devices, so the code logic and the thresholds must shrink by another 100 devices.
- Buffer `valid_ra` and `valid_s2` apart for the strobes and for the latches, and time each latch's set pulse against its loop delay at the slow corner with OpenSTA, not only in Icarus.
