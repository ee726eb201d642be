# VREF decoupling and the time step

The first VREF decoupling was 4 pF of cap_cmim. Whole-converter runs at tt stopped with "timestep too small, trouble with node vref", once 4 ns into the supply ramp (trtol 20) and once after 495 ns (default options). Each MIM instance of the kit carries a 55 mohm series resistor, so the decoupling added a 0.2 ps pole on a node that every DAC driver switches.

The same deck without the decoupling ran past the ramp, and with 4.3 pF of NMOS gate capacitance (seven W = 10 um, L = 5 um devices, 12.4 fF/um2 measured by an AC run at 0.9 V) it ran through a whole conversion and gave the same code (171 for an input of -0.6 V) as the run with the default options. Gate capacitance also takes a sixth of the area. Gate leakage at 0.9 V is negligible against the reference current.

Runs: `build/lead/one_p4.sp`, `one_e4.sp` and `one_e5.sp`, each one conversion of `pemtrix_adc` at tt from a supply ramp (schematic).
