# Sequencer through the stock OpenROAD flow

`make logic_flow` (bench `logic_flow`) places and routes the synthesised sequencer with the kit's stock OpenROAD flow, from the same netlist that the SPICE and Icarus views are written from, and then times the routed layout with OpenSTA one corner at a time (slow Liberty at 1.08 V and 125 C, fast at 1.32 V and -40 C, with its SPEF and a 5% derate). The flow's settings and the constraints are in `flow/`.

## Constraints

Most of the sequencer is a self-timed handshake of set-reset latches built from kit gates, which static timing cannot judge as a clocked path. The SDC therefore times what is clocked and cuts the loops:

- `clk` at 200 ns, high for the shortest acquisition of 20 ns.
- Each set-reset latch is cut at the set-gate input that its own output drives back, and each strobe gate at the input that the next token's latch drives back. OpenSTA still finds 147 loops and cuts about ten further arcs of its own choosing.
- The valids and decisions from the analog blocks get a bound of 20 ns (the shortest acquisition) and no hold check.
- The DAC controls and enables must settle 2 ns before the sampling edge. The code outputs and `rst_n` get 2 ns budgets.
- The races of the handshake itself, and the closing of the code latches by `out_done`, are left to the logic bench and the margin run.

The setup slack of exactly 0 at both corners is a code latch borrowing time while it is open, which OpenSTA reports as 0. It meets the row, but says nothing about margin.

## Cloned clock inverters

`clk` reaches the handshake through plain gates, so the first runs treated the whole handshake as clock network. Before building the tree, the flow's clock-inverter repair cloned every inverter it found there beside each load. It removed all ten strobe gates and 17 latch output gates and added 125 inverters, and the routed netlist no longer had the drive and loads that the logic and SPICE benches check. Stopping the clock's propagation at the handshake's inputs (`set_sense -stop_propagation`) changed nothing, because the repair finds the inverters by itself.

The flow now marks every cell that races an analog handshake (the strobe, token, mark and decision latches, the clear and the delays) dont_touch in its hook before the tree, and skips the route step's incremental repair, which cannot buffer around such cells. The tree's own sinks cannot be held that way. The routed netlist keeps all 229 cells of the synthesis except 15 inverters in the cones that drive the DAC controls, which the repair still clones (43 clones), and adds 59 input, output and fanout buffers of 1x and three of 4x (Liberty's fanout limit of 8), two tie cells and nothing else. These buffers are not in the simulated netlists.
