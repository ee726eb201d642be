# Held residue against the hold instant

The latch keeps regenerating until `stop` has opened its tail and header, and the DACs take what the latch outputs hold when the stage-2 switches open. Any delay between the timer's `done` and those two events therefore moves the residue gain. `held_residue` measures how much, by converting its two inputs a second time on a copy of the netlist in which `done` reaches `s2_sample` and the sequencer 50 ps later.

## The delay

The bench edits every definition of `ra_core` in its own copy of the cell netlist. The timer drives a new node `done_timer`, loaded with 16 fF. That is the charge that `done` draws at tt with `amp` high, from a plain ngspice run of `s2_sample`, the sequencer's NAND gate and the 4 fF of wire. A unity buffer drives a 50 ohm lossless line of 50 ps, matched at both ends, and a buffer of gain 2 drives `done` from its far end. Nothing in `cells/` changes. The bench prints the shift of `done` that it actually measured between the two runs of each input (`done_delay50_shift_ps_*`), which checks both the delay and the timer's load.

The first try used the line with ngspice's default breakpoint tolerances. It sets a breakpoint one delay after every time point whose slope differs from the last by more than 1 V/s, so slope noise scheduled one after nearly every point. A run reached 10 ns (the end of the supply ramp) after 232 s of CPU and stopped there with "timestep too small" on `vlogic`. Both delayed conversions stopped the same way, and the plain ones did not. With `abs=1e9` (1 V/ns) the same 16 ns deck took 11 s, and a whole conversion costs the same as one without the line.

## Result

`signoff sim signoff/pemtrix.toml held_residue --corner tt` (schematic, trim code 4, no run repeated):

| Input | Stage-1 sum | Held, plain | Held, `done` 50 ps late | Change | Measured shift of `done` |
|---|---|---|---|---|---|
| 3.8 LSB1 (residue +0.3 LSB1) | 37 | +362.0 mV | +376.0 mV | +3.88% | 50.0 ps |
| -6.8 LSB1 (residue -0.3 LSB1) | 27 | -369.3 mV | -385.4 mV | +4.35% | 49.3 ps |

The mean, `held_delay50_change_pct`, is 4.11%, so the gain rises by about 0.08% for every picosecond between `done` and the hold. Stage 1 summed the same in both runs, and the codes moved by one (574 to 575 and 401 to 400).

To explain the 20% between the converter and `ra_core`'s own bench (`held_residue_check`), the stop path would have to be about 250 ps slower in the converter. It is the same cell in both, and the difference is already there at `done` (note on the residue gain inside the converter). A spread of 10 ps in the stop path, from wiring or mismatch, is worth under 1% of gain.
