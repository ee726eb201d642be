# Residue amplifier: operating point of the gain bench

With `amp` low at time zero the stage-2 DAC top plates float at the operating point, and ngspice failed it ("Transient op failed, timestep too small", trouble with node vref) after a harmless change of the decision latch. The benches now start with `amp` high and `clk_ra` low for the first 0.3 ns, so the DAC top plates are precharged to vdd at the operating point. This is also the state the sequencer leaves them in, and the runs at tt and ff_hot converged after the change.

The same failure came back at ss_cold in the `ra_gain` run, on the deck for code 1 (trouble with node vinp, then with the tail bias node when the first two methods were skipped). Node sets on the bias and the top plates did not help. It is not mended yet, so `ra_gain` gives no figures at ss_cold.

The gain benches and `ra_core_tran` now start from a supply ramp with `uic` and need no operating point (see the power-up note). The `ra_gain` and `ra_temp` runs at ss_cold then reached the end of every deck.
