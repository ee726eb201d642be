# Stage-2 DAC step against the load of s2_sample

The DAC unit of 4.45 fF assumes about 2 fF of switch junction from `s2_sample` on each top plate. A plain ngspice AC run of the present `s2_sample` alone at tt, with `amp`, `done` and `clk` low so that its switches, precharge and equalizer are off and the top plate at 0.75 V, gives 18 fF on `outp_a` (schematic). Most of it is the 8 um precharge and equalizing PMOS devices, the switch pair and 4 fF of wire.

With that load the top-plate parasitic grows from 8.9 to about 25 fF, and one step falls to about 64 x 4.45 / 301 = 0.95 LSB2, which is 5% short of the 1% target. Growing the unit to half the parasitic would give 12.5 fF and 800 fF on each top plate, which the latch cannot drive. The load of `s2_sample` on the DAC side has to come down to a few femtofarads instead, and the unit will then be set again from the measured step of `stage2_tran` with the real switch in place of the stand-in.

With the real switch in `stage2_tran`, one 24 LSB2 move of DAC A measures 0.987 LSB2 a step at tt, 0.991 at ss_cold and 0.983 at ff_hot (schematic), so the load is smaller than the AC run suggested but still takes the step outside 1% at tt.
