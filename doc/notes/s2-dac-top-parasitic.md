# Stage-2 DAC top-plate parasitic

The DAC has 62 moving units on each top plate, so one step is one LSB2 only when the top-plate parasitic equals two units. The first cut used the minimum MIM unit of 2.17 fF. The run `signoff sim signoff/pemtrix.toml stage2_tran --corner tt` (schematic) gave a step of 0.972 LSB2, which puts the parasitic at 8.3 fF. It is made of the two comparator input pairs on each top plate (2.7 fF each with 1.2 um by 1 um devices), the stand-in sampling switch (about 2 fF) and 1 fF of wire.

We sized the unit at half the parasitic instead of at the minimum. After the input pairs grew to 1.2 um by 1.2 um for offset, the parasitic is about 8.9 fF and the unit is 4.45 fF (1.67 um square). The same run then gives 1.000 LSB2. Every femtofarad on the top plate costs 32 fF of total capacitance, so the comparator input pairs are kept narrow.
