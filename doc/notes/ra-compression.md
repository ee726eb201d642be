# Residue amplifier: compression of the held residue

A wide weak-inversion input pair (24 um, L = 0.2 um) gave a held residue that hardly grew beyond a quarter of an LSB1. In a plain ngspice run at code 4 at tt (schematic), residues of 0.25, 0.5 and 0.75 LSB1 held 0.28, 0.34 and 0.38 V, so the curve looked more like a soft comparator than an amplifier. The timer fires on the faster output, and with a large integration gain the faster output reaches the PMOS threshold through the differential rather than through the common-mode drop, so `done` comes at nearly the same differential for every residue.

We moved the input pair to moderate inversion (8 um, L = 0.2 um). The same sweep then held 0.35, 0.40 and 0.43 V. This is still far from linear, and `ra_gain` reports the deviation as `linearity_lsb2` (see the first-cut note). The cure has to make the timer respond to the common mode, for example a lower integration gain with more of the gain taken after the trip, and it is not done yet.
