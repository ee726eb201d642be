# Residue amplifier: power-up and bias start-up

## Benches from a supply ramp

The gain benches no longer start from an operating point. Like the converter's own benches, every deck of `ra_gain`, `ra_temp` and `ra_core_tran` ramps vdd, vref and both inputs from 0 over 10 ns and runs with `uic`. The stage-1 array holds until 20 ns (21.5 ns in `ra_core_tran`), so that the bootstrap of its top-plate reset charges before the first acquisition. This removes the operating-point failure at ss_cold (see the operating-point note).

`amp` stays low through the ramp and rises at 12 ns, with `clk_ra` low, until the end of the hold. The first try held `amp` high from time zero, and in a plain ngspice run at tt (schematic) the switch latch of `s2_sample` powered up set, so the switches stayed open and the DAC top plates sat at 0.45 V when the first conversion fired. The switch latch is cleared whenever `amp` is low, so a low `amp` through the ramp gives a known state.

## Bias start-up

`ra_bias` had only its 2.1 uA reference to charge the tail gate, about 1 pF with the 60 um by 1 um mirror and the 300 fF decoupling MIM. A plain ngspice run of `ra_core` from a 10 ns supply ramp with `clk_ra` low (tt, schematic) gave 0.10 V on `bias` at 30 ns against a final 0.353 V, and 0.306 V at 100 ns. An AC run of the bias node then showed a time constant of about 4.5 ns even near the final value, so a start-up device alone could not settle it within 20 ns.

We changed three things.

- The mirror now runs at L = 0.25 um (master 0.5 um, tail 20 um, still forty to one) and the reference at about 4 uA (1 um by 8 um PMOS). The decoupling MIM is 54 fF. The overshoot below then decays with a time constant of about 2.2 ns at tt and 2.7 ns at ss_cold.
- A push PMOS charges the bias node while a detector inverter, a 0.2 um by 0.25 um NMOS against a 0.15 um by 8 um PMOS at a lower current density than the master, sees the bias low. An NMOS source follower as the push device first ran out of gate drive at ss_cold, 70 mV short of the final bias at 20 ns.
- A minimum MIM from vdd to the detector output holds it high through the ramp, because the weak pull-up alone lags the supply at ss_cold.

The detector turns the push device off a little late, so the bias overshoots by up to 35 mV and then decays. Error of `bias` against its final value, in the same plain run (schematic):

| Corner | Final bias | At 20 ns | At 25 ns | At 30 ns |
|---|---|---|---|---|
| tt | 0.455 V | +3.6 mV | +0.4 mV | +0.04 mV |
| ss_cold | 0.508 V | +24.8 mV | +3.7 mV | +0.6 mV |
| ff_hot | 0.391 V | +0.5 mV | +0.04 mV | 0.00 mV |

The supply takes about 4.5 uA at tt with `clk_ra` low (the AC run's operating point), of which about 0.4 uA flows in the detector. `ra_core_tran` prints `bias_settle_mv`, the bias just before the first decision (14.9 ns after the ramp) against its value after the last conversion.
