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
