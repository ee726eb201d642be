# Cost of the sequencer netlist in ngspice

The sequencer runs in every whole-circuit simulation as its transistor netlist of kit cells, 2832 MOS devices in the first cut, 1686 with latch tokens and 1274 now. We measured its cost with `make logic_spice`, which runs `tests/logic/sequencer_smoke.sp` for 14 ns at tt on one thread (reset, one decision, an abort and the next falling clock). The figures come from the transistor netlist of the kit's cells.

| Run | Time points | CPU time |
|---|---|---|
| `tran 5p 14n`, which caps the step at 5 ps | 2850 | 153 s |
| `tran 5p 14n` with KLU | 2850 | 134 s |
| `tran 50p 14n` | 594 | 65 s |
| `tran 50p 14n` with KLU | 594 | 52 s |

The step cap of the `tran` line matters most, because ngspice limits the step to the smaller of the print step and a fiftieth of the run. The two KLU runs ran at the same time as other jobs on the machine, so their gain is only indicative.

## Netlist with latches

We ran the same deck on the latch netlist of 1686 devices and, in the same session, on the first-cut netlist rebuilt from its sources. Both runs use `tran 50p 14n` without KLU, and the figures come from the transistor netlists of the kit's cells (`rusage everything` in a copy of the deck).

| Netlist | MOS devices | Operating point | Time points | Transient time | Total analysis time |
|---|---|---|---|---|---|
| First cut | 2832 | gmin stepping fails, source stepping | 773 | 60.8 s | 127.2 s |
| Latches | 1686 | dynamic gmin stepping | 653 | 25.9 s | 29.4 s |

`make logic_spice` on the latch netlist reports 31.2 s of total analysis time against the 65 s of the first-cut table above. The transient alone is 2.3 times faster, which is more than the device count gives, because the run needs fewer time points. The operating point of the first cut needed source stepping in this session, which took most of its total. One intermediate version, whose clear waited for the code latches to close, had the same trouble (see the note on the code latches).

## Netlist with decision latches

With the decisions in latches (see the note on decision latches) the netlist has 1274 devices. We ran the deck on it and, in the same session, on the latch netlist of 1686 devices rebuilt from its sources, again with `rusage everything` in a copy of the deck. Other simulations shared the machine, so the times are indicative.

| Netlist | MOS devices | Operating point | Time points | Transient time | Total analysis time |
|---|---|---|---|---|---|
| Latch tokens | 1686 | dynamic gmin stepping | 653 | 31.6 s | 36.0 s |
| Decision latches | 1274 | dynamic gmin stepping | 620 | 22.1 s | 26.1 s |

The transient is 1.4 times faster for 24% fewer devices.

## Outlook

At about 4 s of CPU a nanosecond for the first cut and about 1.9 s for the latch netlist, the sequencer alone still takes over a minute for one 100 ns conversion, well over the 30 s budget for a whole conversion. The whole-circuit benches will need a coarse step cap and KLU. The smoke deck uses `tran 50p 14n`.
