# Residue amplifier core: first layout

`make layout` draws `ra_core` with `layout/ra_core.py`. The kit's KLayout PCells make one cell for each device size (`layout/devices.py`), and the gdstk script places them by hand in twelve rows and wires them. Every source, drain and gate terminal gets a Metal2 strap that drops onto its net's Metal3 track in the row's band, and a net that reaches more than one row is joined by one Metal4 riser. The MIM caps sit in two rows of their own, each plate reached through a via stack from Metal2.

The matched parts share one vertical centre line:
- the input pair as A B B A in halves of two fingers, with shorted dummies at both ends and the cross-coupled NMOS pair mirrored in the middle
- the PMOS loads, resets and header mirrored about the equalizer
- the stage-2 switches mirrored, each boost on its own side, and the two bootstrapped wells 2.5 um from the supply well
- the common-mode caps of the timer mirrored, with `cm` between their bottom plates
- the seven trim segments in one row on the timer node, each beside its enable switch

The risers of `outp`, `outm`, `cm`, `tail`, `dp`, `dm`, the boosted switch gates and the four DAC outputs are placed in mirrored pairs on that line, and the rows that carry them take their tracks in a set order (for example `inp dm outp tail outm dp inm` in the input-pair row). The timer's reset inverter moved to the decoder row, so `clk_ra` no longer runs beside the timer node.

## Results

From `signoff run signoff/ra_core.toml --only lock,drc,lvs,pex` and `signoff extract signoff/ra_core.toml ra_core`:

| Item | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS, Magic and netgen | 192 devices and 16 ports match |
| Size | 55.9 um by 86.7 um, 4848 um2 |
| Wiring capacitance, Magic, capacitance only | 676.9 fF in all |
| `outp`, `outm` | 27.6 fF, 25.5 fF |
| `outp` and `outm` to `cm` | 0.71 fF, 0.61 fF |
| `cm`, timer node `x` | 26.3 fF, 28.5 fF |
| `dp`, `dm` | 7.8 fF, 9.6 fF |
| `inp`, `inm` | 4.3 fF, 2.6 fF |

No bench has run on the extracted netlist yet. The timer node carries about 28 fF of wire against the 1.5 fF that the schematic estimated, so the untrimmed gain will move and the trim must be searched again on the extracted core.

## Failures found and mended

- LVS refused the schematics, because the estimated wire loads (`cw_*`) are ideal capacitors. They were taken out of `ra_latch`, `ra_bias`, `ra_timer` and `s2_sample` (`ra_decision` had none), since the extraction now gives these loads. The loads of `s2_sample` on `inp`, `inm` (8 fF each) and on the four DAC outputs (1 fF each) stood for wires between the core and the DACs, which are outside the drawn core, so the level above must carry them.
- The first DRC run found five rules broken: pSD.k (the tap's implant was under 0.25 um2), M1.d (the via landings on narrow strips were under 0.09 um2), LU.a (a long PMOS row had taps only at its ends), TM1.a (the TopMetal1 tab of the smallest MIM left a notch) and MIM.f. The tap implant and the landings were enlarged, a tap now follows every 16 um of row, and the small MIM's tab covers its whole plate.
- MIM.f is a fault of the schematic. `Cdet` in `ra_bias` is 1.14 um square, 1.2996 um2 against the kit's minimum of 1.3 um2. It is drawn 1.14 um by 1.15 um, which LVS accepts within its 1% on area. The schematic should take l=1.15u.
- The first extraction gave 11.7 fF from `outp` to the timer's `cm` and 0.8 fF from `outm`, because the risers were placed where each net first appeared and those two ran side by side. The timer then saw `outp` through 31 fF and `outm` through 20 fF, and its trip would have followed the residue. The mirrored risers and the set order of tracks took both to under 1 fF.
- After the common-mode caps were centred, DRC found M4.b between the `cm` riser and a cap's via stack (the centring had used the device gap in the cap row), and NW.b between the second boost well and the supply well of the precharge latch. Both were mended in the script.

## Junction areas

Magic's extraction gives each transistor the junctions that the PCell draws, which differ from the schematic's ad, as, pd and ps in these cases (schematic against extraction):

| Devices | Cause | Schematic, um2 | Drawn, um2 |
|---|---|---|---|
| `ra_timer` M1 to M7, `Mx1n`, `Mlvs`, `ra_bias` `Mdetp` (w 0.15 um) | the PCell draws a contact landing 0.3 um wide at each end | 0.051 each side | 0.101 each side |
| `ra_bias` `Mdetn`, `Mpush` (w 0.2 um) | as above | 0.068 | 0.104 |
| `s2_boost` `M7`, `M10` | drawn as two devices, so `nd` has two junctions | 0.2 on `nd` | 0.34 on `nd` in each |
| `ra_latch` `Mpp`, `Mpm`, `Mnp`, `Mnm`, `s2_sample` `Mpp1`, `Mpp2` (two fingers) | the drain is the shared middle strip | ad equal to as | ad 0.56 times as |
| `ra_latch` `Mtail`, `Minp`, `Minm`, `Mhead` (four fingers) | drains on the inner strips, the pair and the header drawn in halves | ad equal to as (3.97 on `Mtail`, 2.04 on the others) | ad 3.80 and as 5.30 on `Mtail`, ad 1.52 and as 2.72 on the others |
| `s2_sample` switches, `Mbbn`, `Mbbp`, `ra_latch` `Mrop`, `Mrom` (inner drain) | the PCell's inner strip is 0.38 um wide, not 0.34 um | ad 0.68 (w 4 um) | ad 0.76 |
| `ra_latch` `Mstop`, `Mclk` (eight fingers) | as above | ad and as 3.40 | ad 3.04, as 3.64 |

The other 149 transistors agree within 10%.
