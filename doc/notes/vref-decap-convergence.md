# Time-step failures on vref

The first whole-converter runs at tt stopped with "timestep too small, trouble with node vref": once 4 ns into the supply ramp, and at 67, 99, 114, 262, 287 and 495 ns in other runs, depending on the options. Each node named was vref or, once, clk.

We changed two things on that node.

- The 4 pF of cap_cmim decoupling became 4.3 pF of NMOS gate (seven devices of W = 10 um, L = 5 um, 12.4 fF/um2 from an AC run at 0.9 V). Each MIM instance of the kit carries a 55 mohm series resistor, which put a sub-picosecond pole on vref. Without any decoupling the same deck got past the ramp and failed only at 99 ns. Gate capacitance also takes a sixth of the area.
- The stage-2 bottom-plate drivers had their PMOS well at vref. The precharge of the stage-2 top plates to vdd kicks the bottom plates up by up to 0.7 V, which forward-biased those drain junctions into vref. The wells are now at vdd.

Of the simulator settings, trtol 20, reltol 1e-3 and 3e-4, and the trapezoidal method each still failed in the first two conversions. Gear integration with the default truncation tolerance, KLU and cshunt of 0.1 fF ran three conversions of `adc_demo` at tt through (codes 170, 517 and 773). The benches use those settings.

Runs: the decks `build/lead/one_*.sp`, one to two and a half conversions of `pemtrix_adc` at tt from a supply ramp (schematic), and `signoff sim signoff/pemtrix.toml adc_demo --corner tt`.
