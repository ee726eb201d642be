# Residue amplifier bench: too many par() calls

The first `ra_gain` run with five residues at each of the eight codes stopped before the transient with "More than 99 function calls to par()" (`signoff sim signoff/pemtrix.toml ra_gain --corner tt`). Every conversion of the 40-conversion deck measured three differences with `par('v(a)-v(b)')`, and ngspice allows 99 such calls in one input file. The two-node form `v(a,b)` is no way out, because with `.save` limited to single nodes the measurement found no such vector.

The deck now measures each node on its own, and `ra_bench.conversions` takes the differences. A deck can then hold any number of conversions.
