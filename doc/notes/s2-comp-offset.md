# Stage-2 comparator offset

With 1.2 um by 1 um input devices and a latch of 1 um by 0.2 um devices, the offset sigma of `s2_comp` on its DAC load was 6.74 mV over 30 fixed-seed samples at tt (schematic, `signoff sim signoff/pemtrix.toml s2_comp --corner tt`). That meets the specification's 12 mV but not the 6 mV of the budget.

Plain ngspice runs of the same deck over the same 30 seeds split the offset. Lengthening the input pair to 1.6 um alone gave 5.67 mV, and lengthening the latch NMOS to 0.4 um alone gave 6.28 mV, so the latch contributes about 4 mV. We took 1.2 um for the input pair, 0.4 um for the latch NMOS and 0.3 um for the latch PMOS, which gave 5.83 mV. The longer input pair adds 0.3 fF on each top plate, and the decision at 1 mV slows from 0.75 to 0.96 ns at tt with a 0.6 V common mode.
