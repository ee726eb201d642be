# Residue amplifier: gain over temperature

All three temperature terms of the gain move the same way here, so the gain falls as the die warms. Plain ngspice runs at code 4 at tt (four conversions at plus and minus 0.125 and 0.375 LSB1, schematic) gave these gains.

| Configuration | 0 C | 27 C | 70 C |
|---|---|---|---|
| Input pair 8 um, L = 0.2 um, timer inverter at mid-rail | 31.5 | 27.9 | 19.9 |
| Input pair 8 um, L = 0.2 um, high-threshold timer inverter | | 33.5 | 25.8 |
| Input pair 24 um, L = 0.2 um, high-threshold timer inverter | | 41.1 | 33.9 |

A 50% larger tail current lowered the gain by 6.5% with the 8 um pair and by 15% with the 24 um pair, so a tail current that rises with temperature would make the drift worse, and one that falls as steeply as needed is not practical. The high-threshold inverter helps because its trip point rises as |Vtp| falls. The balance asked for (plus or minus 5% from 0 to 70 C with the 27 C code) is not reached in this first cut. With the final sizes, `signoff sim signoff/pemtrix.toml ra_temp --corner tt` (schematic) found code 4 at 27 C and gave 31.66 at 27 C, 33.13 at 0 C and 27.16 at 70 C, so the hot end misses the specification's 28.8.
