# Sequencer handshake timing

The sequencer takes a decision on the strobe `valid & token_i & !token_(i+1)`, so the decision input must still hold when the strobe reaches its register. The stage-2 thresholds are combinational from the registers and tokens, so the comparator clock must wait until they have settled. Both margins shrink at the slow corner.

## Runs

We ran `make -s logic_bench` in a copy of the project with the SDF written from the slow Liberty (1.08 V, 125 C) in place of the typical one, and with the bench's valid pulse and settling delay changed. The bench drops `dec` together with `valid`, as `ra_decision` and the stage-2 comparators do when their clock falls. The figures come from the gate-level netlist with Liberty delays, not from transistors.

| Valid pulse | Delay before the next comparator clock | failures | First failure |
|---|---|---|---|
| 0.25 ns | 1.0 ns | 81808 | sign lost in the amplifier step |
| 0.30 ns | 1.5 ns | 49226 | stage-1 decision of 1 registered as 0 |
| 0.40 ns | 1.0 ns | 3072 | cycle-2b threshold read before it settled |
| 0.25 ns | 1.5 ns | 81808 | sign lost in the amplifier step |
| 0.40 ns | 1.5 ns | 0 | |

With the typical SDF the bench passes with a 0.25 ns pulse and a 1.0 ns delay. These runs were made on the first-cut netlist of flip-flops.

## Latch netlist

`make -s logic_bench` now runs the gate level at three corners, each with the pulse that `async_clock` gives there. We also ran the bench alone with shorter pulses and delays, from a scratch copy of its Icarus command. The figures come from the gate-level netlist of 1686 devices with Liberty delays, not from transistors.

| Liberty | Valid pulse | Delay | failures | First failure |
|---|---|---|---|---|
| typical | 0.25 ns | 1.0 ns | 0 | |
| typical | 0.20 ns | 1.0 ns | 0 | |
| typical | 0.15 ns | 1.0 ns | 186374 | cycle-1 decisions registered as 0 |
| fast | 0.30 ns | 1.0 ns | 0 | |
| fast | 0.20 ns | 1.0 ns | 0 | |
| fast | 0.12 ns | 1.0 ns | 35786 | cycle-1 decisions registered as 0 |
| slow | 0.73 ns | 1.5 ns | 0 | |
| slow | 0.30 ns | 1.5 ns | 0 | |
| slow | 0.20 ns | 1.5 ns | 187494 | cycle-1 decisions registered as 0 |
| slow | 0.73 ns | 1.2 ns | 0 | |
| slow | 0.73 ns | 1.0 ns | 20480 | cycle-2b threshold read before it settled |

The shortest pulse is set by the stage-2 flip-flops, whose strobe must rise while `dec` still holds, not by the latches. The margins of the latches themselves are in the note on set-reset latches.

## Decision latches

The decisions are now held in set-reset latches (see the note on decision latches), which must stay set for their own loop while the strobe and the decision are high. We ran the bench alone as above on the netlist of 1274 devices. The figures come from the gate-level netlist with Liberty delays, not from transistors.

| Liberty | Valid pulse | Delay | failures | First failure |
|---|---|---|---|---|
| typical | 0.20 ns | 1.0 ns | 0 | |
| typical | 0.15 ns | 1.0 ns | 0 | |
| typical | 0.12 ns | 1.0 ns | 37770 | cycle-1 decision latched as 0 |
| fast | 0.20 ns | 1.0 ns | 0 | |
| fast | 0.12 ns | 1.0 ns | 0 | |
| fast | 0.10 ns | 1.0 ns | 0 | |
| slow | 0.30 ns | 1.5 ns | 0 | |
| slow | 0.25 ns | 1.5 ns | 0 | |
| slow | 0.20 ns | 1.5 ns | 55505 | cycle-1 decision latched as 0 |
| slow | 0.73 ns | 1.2 ns | 0 | |
| slow | 0.73 ns | 1.0 ns | 6656 | cycle-2b threshold read before it settled |

The latches accept shorter pulses than the flip-flops did at every corner. The settling delay needed at the slow corner is unchanged.

## Requirements on the analog side

- `valid_ra` and `valid_s2` must stay high for at least 0.3 ns at the slow corner and 0.2 ns at the fast one, with the decisions held for the whole pulse. `async_clock` gives 0.73 ns and 0.30 ns, because it drops the comparator clock when `valid` rises.
- In stage 1, `dec_ra` must rise no more than 0.049 ns after `valid_ra` at the fast Liberty (the head start of `dec_ra` over the strobe in the note on the sequencer), or the latch for a 0 can be set as well.
- The settling delay of `clk_s2` must be at least 1.2 ns at the slow corner, which is well inside the 20 ns stage-2 budget. `async_clock` gives 3.7 ns there.

The slow Liberty is at 125 C, above the product's 70 C, so these margins are on the safe side. They still have to be checked in a whole-circuit run with the transistor netlists of `async_clock` and the comparators.
