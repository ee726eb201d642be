# Pemtrix blocks and timing

This note fixes the ports, polarities and handshakes between the blocks of Pemtrix. Every block is one subcircuit in `cells/`, every port is a scalar net (buses are spelled `ctl_p0` to `ctl_p6`), and every subcircuit ends with `vdd vss`. The sequencer is `rtl/sequencer.sv`, written out as the SPICE subcircuit `sequencer` at build time.

## Conventions

- VIN is the differential input `vinp - vinn`, from -0.9 V to +0.9 V. One LSB1 is 28.125 mV at the input.
- The stage-1 DAC level VDAC is the signed sum of the stage-1 moves, in LSB1. The residue is `VIN - VDAC`.
- The residue amplifier sees `inp = topm` and `inm = topp`, so a positive residue gives `inp > inm`.
- Every comparator and the residue amplifier are non-inverting: after a decision `outp` is high exactly when `inp > inm`, and the held residue `outp_a - outm_a` has the sign of the residue.
- The held residue is measured in LSB2 (28.125 mV at the stage-2 DACs), and its target is 32 LSB2 for each LSB1 of residue.
- Logic levels are `vdd` and `vss`. Every logic output that reaches the sequencer is buffered by an inverter or gate inside its block.

## Ports

| Block | Ports, in order |
|---|---|
| `s1_dac` | `vinp vinn vref topp topm sample sample_early ctl_p0 .. ctl_p6 ctl_m0 .. ctl_m6 vdd vss` |
| `ra_core` | `inp inm clk_ra amp trim0 trim1 trim2 outp_a outm_a outp_b outm_b dec valid done vdd vss` |
| `s2_dac` | `topp topm vref pos0 .. pos4 neg0 .. neg4 vdd vss` |
| `s2_comp` | `inp inm clk outp outm valid vdd vss` |
| `s2_interp` | `inpa inma inpb inmb clk outp outm valid vdd vss` |
| `async_clock` | `clk en_ra valid_ra en_s2 valid_a valid_b valid_i sample sample_early clk_ra clk_s2 valid_s2 vdd vss` |
| `vref_decap` | `vref vss` |
| `sequencer` | `rst_n clk valid_ra dec_ra done valid_s2 dec_a dec_b dec_i en_ra amp en_s2 ctl_p0 .. ctl_p6 ctl_m0 .. ctl_m6 a_pos0 .. a_pos4 a_neg0 .. a_neg4 b_pos0 .. b_pos4 b_neg0 .. b_neg4 dout0 .. dout9 drdy vdd vss` |
| `pemtrix_adc` | `vinp vinn vref clk rst_n trim0 trim1 trim2 dout0 .. dout9 drdy vdd vddd vss` |

`ra_core` holds `ra_latch`, `ra_bias`, `ra_timer`, `s2_sample` and `ra_decision`.

## Stage-1 DAC

Each side has seven capacitors, indexed by their control bit.

| Bit | Units of 4 fF | Sampled | Rest state (ctl = 0) | Moved state (ctl = 1) | Move at the input |
|---|---|---|---|---|---|
| 6 | 32 | yes | vss | vref | 16 LSB1 up |
| 5 | 16 | yes | vref | vss | 8 LSB1 down |
| 4 | 8 | yes | vref | vss | 4 LSB1 down |
| 3 | 4 (redundant) | yes | vref | vss | 2 LSB1 down |
| 2 | 4 | yes | vref | vss | 2 LSB1 down |
| 1 | 2 | no | vref | vss | 1 LSB1 down |
| 0 | 1 | no | vref | vss | 1/2 LSB1 down |

While `sample` is high the sampled bottom plates follow the input through CMOS switches, and while `sample_early` is high the top plates are held at `vref`. `sample_early` falls before `sample`, so the top plates float first. After `sample` falls the bottom plates go to the state that `ctl` gives.

Decision i (0 to 6) sets one control bit. With `dec_ra = 1` (positive residue) decision 0 sets `ctl_p6`, and decision i > 0 sets `ctl_m(6-i)`. With `dec_ra = 0` decision 0 sets `ctl_m6` and decision i > 0 sets `ctl_p(6-i)`.

## Residue amplifier core

- `clk_ra` low resets the latch and the timer's replica latch: all their outputs are precharged, `done`, `dec` and `valid` are low.
- `clk_ra` rising fires the latch. With `amp` low it is a comparator: it regenerates fully, and `valid` rises with `dec` equal to the sign of `inp - inm`.
- With `amp` high, `s2_sample` connects the latch outputs to both stage-2 DACs, and the timer's replica fires with the latch. `done` rises when the replica has decided. The sequencer raises `amp` only while the latch is in reset, so the DAC top plates are precharged with the latch outputs. When the timer fires, `done` asserts `stop` at once, which freezes both latch outputs. After the DACs have settled onto the frozen outputs, the switches open and stay open until `amp` falls. The DAC equalizers act only while the switches are closed and `clk_ra` is low, so they clear the last held residue before the amplifying fire and never touch the new one. Then `stop` is released, the latch finishes its regeneration and `valid` rises with the sign of the held residue.
- In amplifier mode `valid` never rises before the stage-2 switches are open.
- `trim2 trim1 trim0` is a binary code from 0 to 7. A higher code adds imbalance to the replica, fires `done` earlier and lowers the gain. Code 4 is the untrimmed setting.

## Stage 2

Each stage-2 DAC is differential and top-plate sampled. A threshold T from -31 to +31 LSB2 is given as `pos = T, neg = 0` for T >= 0 and `pos = 0, neg = -T` for T < 0. The DAC subtracts T from the held residue, with `topp` moving down and `topm` up by T/2 each, so comparator A decides `v2 > T_A`. The interpolating comparator decides at the midpoint `(T_A + T_B) / 2`.

| Step | T_A | T_B | Decisions registered |
|---|---|---|---|
| Cycle 1 | +24 or -24 (sign s) | +8 or -8 | a1, b1, i1 |
| Cycle 2a | c = q + 4 | as cycle 1 | a2 |
| Cycle 2b | base + 3 | base + 1 | a3, b3, i3 |

Here `q = (s ? 0 : -32) + 8 * (a1 + b1 + i1)`, `base = a2 ? c : c - 4`, and `D2 = base + a3 + b3 + i3`, from -32 to 31. All three comparators fire at every step on one clock, `clk_s2`.

## Code

With the stage-1 decisions d0 to d6 and the weights 16, 8, 4, 2, 2, 1 and 1/2 LSB1, `D1 = sum(d_i ? +w_i : -w_i)`, and the code follows `2 * code + e = 32 * D1 + D2 + 1024`, clipped to 0 to 1023.

## Handshake

- The bench clock `clk` is high for acquisition. Its falling edge is the sampling instant and starts the conversion.
- The sequencer raises `en_ra` when the conversion starts. `async_clock` raises `clk_ra` a settling delay after `en_ra` rises or `valid_ra` falls, and drops it as soon as `valid_ra` rises or `en_ra` falls. `clk_s2` follows `en_s2` and `valid_s2 = valid_a & valid_b & valid_i` in the same way.
- Each decision latch is set by its own strobe, `valid & token_i & !token_(i+1)`, while its decision is high, and the next token is set once the valid has fallen. A decision must be settled when its valid rises and hold until the valid falls. No decision latch is set more than once a conversion.
- The stage-1 DAC moves on the rising edge of the strobe. `amp` rises when the token of the amplifier step is set (the latch is then in reset) and falls when the sign is registered. The sign is registered only while `done` is high.
- After decision 2b the code is registered and `drdy` rises. `drdy` falls at the next sampling edge.
- A rising edge of `clk` ends any unfinished conversion. The code is registered from the decisions already made (missing ones read as 0), `en_ra`, `en_s2` and `amp` fall, and `drdy` rises. The conversion state is then cleared while `clk` stays high.

The sequencer has its own supply pin `vddd`, at the same voltage as `vdd`, so that its share of the power can be measured.
