# Residue gain against temperature and supply at tt

Both tables come from the schematic of `ra_core` loaded by both stage-2 DACs and their comparators, with the stage-1 array as source.

## Temperature, with the code found at 27 C

Run: `signoff sim signoff/pemtrix.toml ra_temp --corner tt` (trim code 3 found at 27 C).

| Temperature | Gain | Against 27 C |
|---|---|---|
| 0 C | 33.95 | +4.7% |
| 27 C | 32.44 | |
| 70 C | 30.98 | -4.5% |

The drift meets the plus or minus 5% aim at tt. At ff_hot the 70 C gain falls to 27.49 with the 27 C code, which misses the specification's 28.8 (doc/notes/ra-second-cut.md).

## Supply, untrimmed (code 4)

Runs: `signoff sim signoff/pemtrix.toml ra_gain --corner tt` and the same with `--at vdd=1.08,1.32`.

| Supply | Untrimmed gain | Against 1.2 V | Trimmed gain (code) |
|---|---|---|---|
| 1.08 V | 26.98 | -13.8% | 33.55 (0) |
| 1.20 V | 31.30 | | 35.18 (3) |
| 1.32 V | 33.32 | +6.5% | 34.12 (6) |

Supply alone moves the untrimmed gain by -13.8% and +6.5%, most of the plus or minus 18% that the trim range was planned to cover over every corner. At 1.08 V the trim steps reach 8.1%, over the 6% step that the trim design allows.
