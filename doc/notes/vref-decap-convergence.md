# Time-step failures on vref

The first whole-converter runs at tt stopped with "timestep too small, trouble with node vref": once 4 ns into the supply ramp, and at 67, 99, 114, 262, 287 and 495 ns in other runs, depending on the options. Each node named was vref or, once, clk.

We changed two things on that node.

- The 4 pF of cap_cmim decoupling became 4.3 pF of NMOS gate (seven devices of W = 10 um, L = 5 um, 12.4 fF/um2 from an AC run at 0.9 V). Each MIM instance of the kit carries a 55 mohm series resistor, which put a sub-picosecond pole on vref. Without any decoupling the same deck got past the ramp and failed only at 99 ns. Gate capacitance also takes a sixth of the area.
- The stage-2 bottom-plate drivers had their PMOS well at vref. The precharge of the stage-2 top plates to vdd kicks the bottom plates up by up to 0.7 V, which forward-biased those drain junctions into vref. The wells are now at vdd.

Of the simulator settings, trtol 20, reltol 1e-3 and 3e-4, and the trapezoidal method each still failed in the first two conversions. Gear integration with the default truncation tolerance, KLU and cshunt of 0.1 fF ran three conversions of `adc_demo` at tt through (codes 170, 517 and 773). The benches use those settings.

Runs: plain decks written by `pemtrix/adc.py`, one to two and a half conversions of `pemtrix_adc` at tt from a supply ramp (schematic), and `signoff sim signoff/pemtrix.toml adc_demo --corner tt`.

## Still failing at ss_cold

In the first full sign-off run, `adc_dc` at ss_cold stopped the same way in mismatch samples 1 and 2, at 70.2 ns in the first trim conversion ("trouble with node vref"). We cut that deck to 80 ns (90 s a run) and varied one thing at a time.

| Change | Result |
|---|---|
| none | stops at 70.2 ns |
| gmin 1e-10 | stops at 70.2 ns |
| no VREF decoupling | runs through |
| board source for VREF of 1 mohm instead of 50 ohm | runs through |
| board source of 5 ohm | runs through |
| 10 ohm in series with the decoupling | runs through |

So the failure needs the 50 ohm board source and the 4.3 pF of gate capacitance together; why ngspice cannot step that node has not been found. A kit resistor in series with the decoupling, or a lower board impedance in the benches, each removed it in this deck. The whole-circuit benches now drive VREF from a 5 ohm board source, as a buffered board reference would; the inputs, clock, reset and trim pins keep 50 ohm.

## Not fixed by the board source

With the 5 ohm board source, `adc_dc` at tt, mismatch sample 2, stopped the same way at 262.4 ns, at the first decision of the second trim conversion. Cut to 270 ns, that deck ran through with any one of these changes: no VREF decoupling, cshunt of 1 fF instead of 0.1 fF, or input and reset edges of 1 ns instead of 0.1 ns. A change that small moving the failure shows that the step control is on a knife edge somewhere near vref, not that any of these is the cure. We have not found the element.

The next step is in the benches rather than the circuit: a run that stops with "timestep too small" is repeated once with cshunt of 1 fF, and the figure says that it came from the repeat. Until then, every whole-circuit row that such a stop leaves without a figure stands in `signoff/pending` with the run that stopped.

## Pins, series resistance and looser tolerances

We tried the two changes that the 100 ns deck pointed at: a realistic bench pin (100 fF for an 80 um pad, with and without the kit's ESD diodes `diodevdd_2kv` and `diodevss_2kv`), and a series resistance for the decoupling (each of the seven gates fed through 70 ohm of `rsil`, 10 ohm for the bank; also seven `cap_cmim` of 612 fF behind the same resistors). Every run is a plain deck written by `pemtrix/adc.py` (schematic, one thread, gear, KLU, cshunt 0.1 fF), cut or edited as listed.

| Deck | Settings | Change | Result |
|---|---|---|---|
| 100 ns, inputs +12.3 and +60 mV, tt | reltol 3e-4 | none | runs through (the stop at 95.2 ns did not come back) |
| same | reltol 3e-4 | ideal 4.3 pF | runs through |
| same | reltol 1e-3 | none | runs through |
| 270 ns, trim inputs 5.05 and 5.95 LSB1, tt, sample 2 | reltol 1e-4 | none | runs through (the stop at 262.4 ns did not come back) |
| three conversions of `adc_demo`, tt | reltol 3e-4 | none | stops at 279.5 ns on vref, in the second conversion |
| 20 ns, +12.3 and +60 mV, tt | reltol 1e-3 | pads with ESD diodes on every input | stops at 5.26 ns on vref |
| same | reltol 1e-3 | and no ESD diodes on vref | runs through |
| same | reltol 1e-3 | and ideal decoupling, or `rsil` in series | runs through |
| three conversions of `adc_demo`, tt | reltol 1e-3, trtol 15 | pads with ESD, `rsil` in series | stops at 75.3 ns on vref |
| same, cut to 80 ns | reltol 1e-3, trtol 15 | and no ESD diodes on vref | runs through |
| 11 decks of two or three conversions, tt, ss_cold and ff_hot, no seed and seeds 1 to 3 | reltol 1e-3, trtol 15 | pads of 100 fF, `rsil` in series | every one stops: ten on vref (eight in the supply ramp, 3.2 to 6.2 ns, and at 63.7 and 284.0 ns), and the demo at tt at 279.7 ns on the stage-1 switch driver (`sb`), after a first code of 103 instead of 174 |
| 20 ns, trim inputs, tt, sample 2 | reltol 1e-3, trtol 15 | pads of 100 fF, MIM behind `rsil` | stops at 5.57 ns on `rst_n` |
| same | reltol 1e-4 | pads of 100 fF, MOS behind `rsil` | runs through |
| three conversions of `adc_demo`, tt | reltol 1e-4 | pads of 100 fF, MOS behind `rsil` | runs through, codes 174, 513 and 767 as before, 522 s |

The ESD diodes put their series resistance (about 8 ohm) in front of some 30 fF, a node of a quarter picosecond, and on vref that stopped the run. With 100 fF pads alone, reltol 1e-3 stopped nearly every deck in the supply ramp, on vref and once on `rst_n`, whichever decoupling we used, while the same decks without pads had got through the ramp. So at reltol 1e-3 the ramp is where the step control fails, and the decoupling is not the only element involved.

We have still not found the element. None of these changes was shown to remove a stop at the benches' settings (the two stops that this note recorded earlier did not come back in the present netlist), so the decoupling and the bench pins stay as they were and the benches keep reltol 1e-4.

The 20 ns deck at reltol 1e-3 with 100 fF pads (tt, sample 2, trim inputs 5.05 and 5.95 LSB1) stops at 3.4 ns in 20 s of CPU. It is the quickest way we have to reproduce the failure, and the next runs should trace the Newton iterations there node by node. The retry with cshunt of 1 fF has not been written into the benches.

## A deck that stops at the same instant

With the residue amplifier of the linear-law cut, a plain deck of two conversions at tt (inputs -1.2 and -0.2 LSB1, middle trim code, cut to 80 ns) stops at 66.822 ns, about 6.8 ns after the sampling edge, whatever we change near vref. The ramp and second DC deck stop at the same phase of a conversion (266.9, 462.3 and 466.8 ns). At that instant the settling delay of `async_clock` releases `clk_ra` for the first decision.

| Change (deck cut to 80 ns, one thread) | Result |
|---|---|
| none | stops at 66.822 ns on vref |
| ideal 4.3 pF in place of the MOS decoupling | stops at 66.822 ns on vref |
| 0.1 ohm board source on vref | stops at 66.822 ns on clk |
| stage-2 DACs on a separate ideal reference | stops at 66.822 ns on vref |
| stage-1 array on a separate ideal reference | runs through |
| cshunt 1 fF | runs through |
| 100 fF on the vref and clk pins | runs through |

The last step before the stop took 1313 Newton iterations, and the step fell to 2.5e-21 s, so the Newton iteration fails even where the capacitors dominate. The node that ngspice names is only where the error is largest. The stage-1 array is involved, the decoupling is not.

On the full decks, 100 fF bench pins moved the stop rather than removing it: two of five decks (the demo pair and the first ramp deck) still stopped, now at 266.8 and 267.2 ns, and three ran through. cshunt of 1 fF stopped one of the ramp decks at 62.3 ns.

We have not found the device. The benches now give every pin 100 fF, as a pad with its ESD has, run each conversion in a process of its own, and repeat a process that stops with cshunt of 1 fF and then with trtol 15. Each bench prints `retried_runs`, the number of its processes whose figures came from a repeat.

## The stops are a NaN that is never discarded

With `set ngdebug` in the run's `.spiceinit`, two decks that stop (tt, cut from the repeat of the CI run at ss_cold sample 3, and tt sample 3 at 62.2 ns) print "non-convergence, node vref is nan" at every attempt before the stop. vref is simply the first node in the node list that no source fixes, so it is named whatever the cause. The solution vector is NaN everywhere.

The stop follows the same pattern each time:

- The last accepted step is long (0.2 to 0.43 ns), because the circuit was quiet while the timing node of a settling delay in `async_clock` ramped down. The failing step is the one in which that delay trips, `clk_ra` rises and the latch fires.
- The first Newton iterate over that step overshoots. PSP in the kit's OSDI library has no voltage limiting, so an exponential overflows and the iterate is NaN.
- ngspice's OSDI devices take their terminal voltages from the last iterate (`prev_solve` is `CKTrhsOld`), and the transient loop does not restore the accepted solution after a failed step. Every shorter step therefore starts from NaN. Each of the 13 cuts by 8, from 0.4 ns down to the smallest step, fails after 101 iterations, which is the 1313 iterations that every stopped log reports for its last time point.

So there is no element to fix in the circuit. Any change to the numerics (abstol, vntol, pivrel, cshunt, trtol, the integration order, even which nodes are saved) moves the first iterate and with it the stop, and the same holds for circuit changes. Runs on the 30 decks whose first try stopped in the last sign-off run, each cut 2 ns after its stop:

| Settings (all gear, reltol 1e-4, KLU) | Stopped again |
|---|---|
| cshunt 0.1 fF (the first try) | 30 of 30, each at its old instant |
| and abstol 1e-10 | 5 of 30; three other decks that had run through now stopped |
| and pivrel 1e-2 | at least 6 of 30 |
| cshunt 0.1 fF, MIM units without their 55 mohm | 9 of 30 |
| and reltol 1e-3 | 15 of 30, most of them in the supply ramp |

A stop is thus a chance event of a run, about one in five, and nearly independent between settings. A stopped run is now repeated from the start with up to five other settings, backward Euler last, and the benches print `retried_runs` and `stopped_runs`. A deck that stopped once stopped again under 17 to 30% of the other settings, so six settings leave well under one run in a thousand without a figure. The real cure is in the simulator: a step that fails should start again from the accepted solution, or PSP should limit its junction voltages. Neither is ours to change.
