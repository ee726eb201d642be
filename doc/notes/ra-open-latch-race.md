# Residue amplifier: switch latch set by the previous decision

The first `ra_core_tran` run at tt gave a held residue of 0 mV and `done` 0.6 ns after `clk_ra`, as in comparator mode. `amp` rose 0.4 ns after the last comparator decision, while the delayed copy of `done` that opens the stage-2 switches was still high from that decision, so the switch latch was set before the amplification started and the DACs were never connected.

The set gate of the switch latch now also takes `done` itself, which falls within two gates of `clk_ra` falling. The rerun held -304.5 mV for a residue of -0.3 LSB1, with the seven decisions correct.
