# Gate-level sequencer inside the converter's benches

`make rtl` writes a mixed view of the sequencer beside its transistor netlist, from the same synthesis. Its code arithmetic and output latches (46 cells, 416 MOS) run in Icarus through d_cosim, and the other 183 cells (858 MOS) stay at transistor level. A cell stays at transistor level where it receives a net from an analog block, where it belongs to a strobe gate, a token or mark latch, a decision latch or the clear, or where it lies in the cone of logic that drives a DAC control, an enable or `drdy`. So every analog pin still sees a real driver and a real gate, and no race with an analog handshake passes through the gate-level part. Each net into the Icarus part carries the Liberty input capacitance of the pins that it drives there.

The Icarus part takes the SDF of the Liberty nearest the corner's process and supply: typical for tt, slow (1.08 V, 125 C) for ss_cold and fast (1.32 V, -40 C) for ff_hot. The Liberty temperatures are not the corners' (0 C and 70 C), so the slow SDF overstates ss_cold's delays and the fast one understates ff_hot's. OpenSTA writes zero arcs on the feedback input of a cross-coupled pair and on the flip-flop's reset to Q, and the mixed view gives each of them its cell's largest delay. The kit's cell models round delays to 10 ps, so the view compiles a copy at 1 ps. None of this moves a code as long as the code settles before the output latches close, which leaves several nanoseconds at every corner.

## Margin run

`make logic_margin` (bench `logic_margin`) runs the logic bench on the gate-level netlist at the slow and fast Liberty with the delays of the Icarus part scaled by 0.66 and by 1.52, and its zero arcs filled. The first attempt scaled every cell. At the slow Liberty and 1.52 it failed 8228 checks, all of them `drdy` not falling within 0.5 ns of the sampling edge, because the filled reset arc of the output flip-flop then takes 0.33 ns on top of its gates. The flip-flop and its reset gate therefore stay at transistor level, by the cone rule above. With only the Icarus part scaled, all four runs pass with no failure and no unknown output.

## Cost

We ran one conversion at tt (12.3 mV, code 518, schematic, one ngspice thread, trapezoidal, KLU) in each view, with one to three other simulations on the eight cores, so the CPU times carry about 10% of noise. The iteration counts are the figures to compare.

| Run | CPU | Newton iterations | Accepted points | Rejected points |
|---|---|---|---|---|
| Transistor sequencer, run ends 2 ns after the next clock edge | 153.5 s | 10,815 | 2,264 | 598 |
| Transistor sequencer, run ends 1.5 ns after `drdy` | 131.4 s | 9,232 | 1,649 | |
| Mixed, 722 MOS at transistor level, next clock edge | 195.3 s | 19,096 | 4,205 | 1,378 |
| Mixed, 858 MOS at transistor level, next clock edge | 193.0 s | 18,129 | 3,905 | 1,364 |
| The same, ends after `drdy` | 180.2 s | 16,414 | 3,237 | |
| The same, Icarus without SDF | 178.7 s | 16,387 | 3,235 | 1,314 |
| The same, bridge thresholds at 0.3 and 0.7 VDD | 166.1 s | 16,399 | 3,236 | 1,317 |
| The same, bridge input loads set to zero | 171.5 s | 16,414 | 3,237 | 1,320 |
| Transistor part of the mixed view alone, no bridge and no Icarus (dout left open) | 90.1 s | 9,167 | 1,635 | |
| The same with the output bridges only, driven by constant digital sources | 157.1 s | 16,340 | 3,220 | |
| The same with the input bridges and Icarus only, no output bridge | 144.2 s | 16,354 | 3,223 | |

An iteration costs 9.5 ms in the mixed view against 12.5 ms at transistor level, as the device count predicts. The mixed view, however, took twice the time points. In the 55 ns of the conversion the median step fell from 26 ps to 10.6 ps, while the idle parts of the period, where the 0.2 ns step limit rules, kept 5 points a nanosecond in both views. The doubling did not come from the SDF delays (none in the sixth run), from a bridge toggling near its threshold (seventh run) or from the bridges' default 1 pF input load (eighth run). The last three runs showed that any event-driven element in the circuit doubles the points, even a set of output bridges whose digital side never changes.

### Cause and fix: ngspice sets trtol to 1

With any XSPICE `A` device in a circuit, ngspice-45 reduces the truncation tolerance trtol from its default of 7 to 1 and prints "Reducing trtol to 1 for xspice 'A' devices" (the string is in the binary; the benches' logs did not show it). A chain of eight kit inverters with one constant adc_bridge on the side reproduces it: 1377 time points alone, 2289 with the bridge, 2289 alone at trtol 1, and 2289 with the bridge at any trtol from 1 to 50, since the reduction overrides the option. The option `xtrtol` sets the value that XSPICE circuits take instead ("Override trtol to 7 for xspice 'A' devices"), and with `xtrtol=7` the chain with the bridge takes 1377 points again.

The mixed view therefore runs with `xtrtol=7`, the truncation tolerance of the transistor view, so that both views step by the same rule. One conversion at tt (12.3 mV, code 4, schematic, idle machine) now gives code 518 and stage-1 sum 34 in both views, with 9,219 iterations, 1,645 accepted and 561 rejected points in the mixed view against 9,232, 1,649 and 569 at transistor level. It took 73 to 89 s of CPU against 116 s at transistor level in the same conditions, 23 to 37% less. The iteration limit itl4 (20, 40 or 100) did not change a single iteration, so the rejected points are truncation rejects and not Newton failures.

ngspice also lowercases the model line, so a `sim_args` path with capitals names a file that does not exist, and d_cosim then reports "mismatched XSPICE/co-simulator input counts: 18/0". The benches treat that message as fatal, and `pemtrix/adc.py` refuses such a path before it writes a deck.

Ending each single-conversion run 1.5 ns after its `drdy`, rather than after the next clock edge, drops the idle tail of the period and takes 14% off a conversion. Every whole-circuit bench now does so, except the power run of `adc_dc`, which reads whole periods.

In the sign-off run of commit 0aa4e25, `held_residue` repeated the comparison: its two transistor-level conversions took 9,303 and 9,405 iterations and its two mixed-view conversions 16,427 and 16,522. Their elapsed times ran under different loads of the machine and do not compare.

## In the benches

`held_residue` converts its two inputs in both views at tt and compares what a wrong view would change: the stage-1 bits, D2 from the stage-2 decision latches (within 1 LSB2) and the held residue on DAC a (within 1%), as `logic_views_agree`. Both inputs leave about 0.3 LSB1 of residue, 0.2 LSB1 from a stage-1 transition. The comparison at one mismatch sample of ss_cold and ff_hot is not run, since no bench there uses the mixed view.

Where ngspice rejects a step after Icarus has run past it, d_cosim prints "time reversal in Icarus Shim VPI". Icarus cannot go back, so an input seen in the rejected step counts at the later time. One conversion printed 16 of these. The benches do not treat the message as an error, and the comparison above covers its effect.

## Mixed-view processes that stop working

In the sign-off run of commit 1f4661a two mixed-view processes of `adc_dc` (tt sample 2, code 4, the second group of inputs, and ff_hot sample 2, code 7) stopped working 34 and 69 s of CPU into their run, with `xtrtol=15`. Both ngspice processes then had three threads, the main one and two of the d_cosim shim, and all three waited on a futex with no CPU from then on. Neither had written its log. The bench's 60-minute limit ended them, the bench failed for that sample, and the DC rows printed no figure there. In the sign-off run of commit 0875e96, with the same circuits, the process at the same place (tt sample 2, code 4, the second group of inputs) stopped again 34 s of CPU into its run, while ff_hot sample 2 finished. A gdb backtrace of the stopped process showed each of its three threads waiting on a condition variable inside the shim: the main thread in the shim's `step` and `cr_yield_to_sim`, called from the d_cosim code model; one thread in `run_vvp`; and the Icarus thread in the VPI callback `next_advance_cb`. Each side waits for the other, which looks like a wake-up lost between ngspice and Icarus. Two runs stopped at the same place and the same CPU time, which points to the simulation's events there rather than to the load of the machine. We cannot yet say whether the truncation tolerance plays a part; the run of commit 01bf130, at `xtrtol=7`, gave figures in every sample. The limit on a run should then be one of progress rather than of time alone, for example a run that writes no time point for some minutes of wall time being ended and repeated once, which is still to be built.

