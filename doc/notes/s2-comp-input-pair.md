# Stage-2 comparator input pair

The first cut of `s2_comp` used a PMOS input pair, because the held common mode falls to about 0.5 V at ss_cold. In a plain ngspice run of the comparator alone on 130 fF loads with 1 mV of input (schematic, tt), it decided in 0.9 ns at a 0.45 V common mode but never decided at 0.8 V. The lv PMOS threshold is about 0.45 V, so 1.2 V minus 0.8 V leaves the pair nearly off.

We changed to an NMOS input pair. The lv NMOS carries about 7 times the current of the PMOS at the same gate drive, so it still works at a 0.45 V common mode at ss_cold. In the same run it decided at every common mode from 0.45 to 0.8 V at tt, ss_cold and ff_hot.
