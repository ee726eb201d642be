# Pemtrix

Pemtrix is a 10-bit, 5 MS/s two-stage pipelined SAR ADC on IHP SG13G2 at 1.2 V, for the receive channel of a wearable ultrasound patch. A 6-bit first stage with one redundant step hands its residue to a strong-arm latch, which amplifies it by 32 and is stopped there by a trimmed PMOS dynamic timer. The same latch makes every stage-1 decision, so stage 1's thresholds and the amplified residue share one offset. A 6-bit second stage resolves the held residue in two 3-bit cycles with two small DACs, two comparators and an interpolating comparator. An asynchronous SystemVerilog sequencer, run as its sg13g2_stdcell netlist, drives both stages and forms the corrected code.

```
VINP/VINN --> [s1_dac] --top plates--> [ra_core: ra_latch, ra_bias, ra_timer, s2_sample, ra_decision]
                 ^                          |  dec, valid, done           |  held residue x32
                 |  ctl_p, ctl_m            v                             v
            [sequencer, stdcell netlist] <--+------- [s2_dac A, B] --> [s2_comp A, B, s2_interp]
                 |       ^  clk_ra, clk_s2 from [async_clock]
                 v
            DOUT[9:0], DRDY
```

Every device is an sg13_lv MOS or a cap_cmim. The blocks, their ports and the handshakes between them are in `doc/blocks.md`.

## Results

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command, which is installed on the development and CI machines. `signoff run signoff/pemtrix.toml` judges the design against the specification's rows, and only a last line of SIGNOFF PASS is signed off. Every row, cell and fault that is not met or not built yet stands in `signoff/pending`, with its measured figure and reason, and `make test` prints that list.

## Use

Two commands do all the set-up on a fresh machine with the kit and the tools:

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer, writes its netlist, and converts a few DC inputs at tt, printing the codes |
| `make test` | Runs pytest, then `signoff run signoff/pemtrix.toml`, and prints `signoff/pending` |

Other targets are `make tables` (gm/ID and gate-delay tables in `build/tables`), `make rtl`, `make logic_bench` and `make lock` (copies the locked rows). While designing, one bench runs at one corner with `signoff sim signoff/pemtrix.toml BENCH --corner tt`.

## Files

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, with the reasons for the sizes beside the devices |
| `rtl/` | The sequencer |
| `benches/` | Plain ngspice decks |
| `pemtrix/` | Command benches, measurements, trim search and table generator (Python) |
| `scripts/` | Synthesis and the netlist writer |
| `tests/` | pytest cases, the logic bench, and planted faults |
| `signoff/` | Configuration, the copy of the locked rows, and the pending list |
| `doc/` | Block interfaces, design review, design notes |

## Run times

RUN_TIMES
