# Stage-1 top plates above the supply

The first cut reset the stage-1 top plates to VREF through a PMOS whose gate and n-well sat at vdd while off. The top plates start near VREF + 0.43 V for an input at one end of the range, and the MSB move lifts a plate from 0.9 V to about 1.3 V near mid-scale, so at 1.08 V the PMOS saw 0.22 V of gate drive in reverse and a forward-biased drain junction.

`signoff sim signoff/pemtrix.toml s1_dac_tran --corner ff_hot --at vdd=1.08` (schematic, MSB moved at mid-scale) showed the move arriving 7% short (0.370 V against 0.398 V) and a further droop of 19.6 mV on the top-plate difference in 28 ns, about 25 LSB at the input. At tt and 1.2 V the droop was 0.07 mV.

We replaced the PMOS with an NMOS reset switch whose gate is bootstrapped to vref + vdd while tracking and held at vss otherwise (`s1_reset_gate` in the stage-1 array). Off, the NMOS has its gate at vss and its junctions reverse biased whatever the top-plate voltage. The same bench now gives a droop of 0.003 mV at ff, 70 C and 1.08 V, a boosted gate of 1.65 V there (1.70 V at ss_cold, 1.84 V at ff_hot) and top plates reset to 0.896 V. No device sees more than vdd across its gate oxide: the PMOS that passes the boost has its gate pulled only to the bootstrap capacitor's bottom plate.

The bootstrap needs one hold phase to charge, so the first acquisition after power-up resets the top plates only to about vdd less a threshold. The start-up bench counts that conversion.
