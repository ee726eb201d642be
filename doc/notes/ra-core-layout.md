# Residue amplifier core: layout

`make layout` draws `ra_core` with `layout/ra_core.py`. The kit's KLayout PCells make one cell for each device size (`layout/devices.py`), and the gdstk script places them by hand in eighteen rows and wires them. Every source, drain and gate terminal gets a Metal2 strap that drops onto its net's Metal3 track in the row's band, and a net that reaches more than one row is joined by one Metal4 riser. The MIM caps sit in two rows of their own, each plate reached through a via stack from Metal2.

The matched parts share one vertical centre line at x = 16.5 um:
- the input pair as A B B A in halves of two fingers, with shorted dummies at both ends and the cross-coupled NMOS pair mirrored in the middle
- the PMOS loads, resets and header mirrored about the equalizer
- the stage-2 switches mirrored, each boost on its own side, and the two bootstrapped wells 2.5 um from the supply well
- the two equalizers of the stage-2 outputs drawn in halves (LVS merges them), the right-hand halves with drain and source exchanged, so the boost row is an exact mirror image
- the two boost caps, and the two load caps of the replica timer with their top plates inside
- the replica timer's pair, loads, resets and detector, as a quarter-size copy of the latch rows
- the input devices of the decision latch, in a pair of rows of their own with their gates outside

## Symmetric wiring

The first extraction showed that a fixed order of tracks does not make a pair's wiring equal. Every strap runs from the pins at the bottom of a row up to its track, so it crosses every track between, and a net on the top track is crossed by nothing while its partner lower down is crossed by most of the row. The ABBA pair also gives `inp` and `dm` longer tracks than `inm` and `dp`. A sidewall between neighbouring Metal3 tracks at the 0.24 um space is about 0.19 fF per um in Magic's rules, so a few microns of unequal track decide the offset.

The switch, boost, pair and load rows are therefore mirror rows:
- each pair of a row takes one track above the pins and one below, at the same distance from the midpoint of the gate and drain pins, so the two partners are crossed by the same straps
- any other net with pins on both halves of the row is split, its left-hand pins on a track above and its right-hand pins on a track below, both of the same extent, and both halves meet on its riser (or on a short Metal4 jumper on the centre line if it has none)
- the tracks of a pair are drawn over the same extent, symmetric about the centre line
- a track that crosses one riser of a mirrored pair is drawn across the other as well
- the risers of a pair are drawn over the same height, and mirrored pairs without a fixed riser are placed as mirror images, a pitch clear of other risers

The cap rows have their pins and tracks above the caps, and the caps of a row are top-aligned. The rest of this paragraph describes the earlier timer, whose common-mode caps and timer node are gone (see the replica timer below). In the segment row every device gated by `cm` is in one run (`Mb`, `M1` to `M7`, then `Mcmr`), and `cm` is the only track below the pins, so its straps are short and nothing crosses it. The timer node `x` takes the top track with two spare tracks under it. `Mcmr` and `Mlvd` moved from the decode row to the segment row, which removed the long `cm` track beside `clk_ra` there. The clock inverter of the timer's reset and its PMOS are at the far ends of their rows beside the clock riser, and `Mrst`, `Mx1n`, `Mx1p`, `Mcmr` and the decision latch's cross-coupled devices have drain and source exchanged in the drawing, so that a quiet net, not the timer node or `cm`, lies beside the gate strap.

## Results

From `signoff run signoff/ra_core.toml --only drc,lvs,pex` and `signoff extract signoff/ra_core.toml ra_core`, with the coupling capacitors of the extracted netlist summed by net:

| Item | First layout | Symmetric wiring |
|---|---|---|
| DRC, the kit's KLayout deck | no violation | no violation (density and antenna rules not run) |
| LVS, Magic and netgen | 192 devices and 16 ports match | match |
| Size | 55.9 um by 86.7 um, 4848 um2 | 60.5 um by 121.9 um, 7377 um2 |
| Wiring capacitance, Magic, capacitance only | 676.9 fF | 972.6 fF |
| `outp`, `outm` | 27.6 fF, 25.5 fF | 25.7 fF, 25.6 fF |
| `outp` to `outm` | 3.3 fF | 4.6 fF |
| `dp`, `dm` | 7.8 fF, 9.6 fF | 13.2 fF, 12.9 fF |
| `inp`, `inm` | 4.3 fF, 2.6 fF | 5.6 fF, 5.3 fF |
| `inp` to `dm`, `inm` to `dp` | 2.02 fF, 1.13 fF | equal within 0.2 fF |
| `outp` to `head`, `outm` to `head` | 4.18 fF, 3.68 fF | equal within 0.2 fF |
| `outp` to `bias`, `outm` to `bias` | 0.75 fF, 0.08 fF | 0.06 fF, 0.27 fF |
| boosted gates `gate_p`, `gate_m` | 10.7 fF, 10.3 fF | 19.6 fF, 19.6 fF, every coupling equal within 0.2 fF |
| `outp_a`, `outm_a`, `outp_b`, `outm_b` | 4.0, 4.2, 4.4, 3.5 fF | 9.2, 9.4, 10.2, 10.5 fF |
| timer `cm` | 26.3 fF (9.9 to vdd, 3.2 to `x`, 2.5 to `clk_ra`) | 8.2 fF (3.5 to vss, 1.8 to vdd, 0.95 to each output, 0.27 to `x`, none to `clk_ra`) |
| timer node `x` | 28.5 fF | 18.4 fF (5.6 to vss, 4.8 to vdd) |
| decision latch `qp`, `qm` | 11.5 fF, 13.6 fF | 8.1 fF, 11.6 fF |

The pairs still apart by more than 0.2 fF are `inp` and `inm` to the tail (0.92 fF against 0.44 fF), `outp` and `outm` to vss (3.06 fF against 2.78 fF) and to `bias`, and the boost nodes `bt` and `bb`, whose risers pass the sample logic with different neighbours (for example `bt` of the minus side has 1.4 fF to `pass` and the plus side 0.08 fF). The boost caps are 294 fF, so the last is a small error in the boosted voltage and not an offset.

The bench of the core alone, `signoff sim signoff/ra_core.toml ra_core_alone --corner tt` on the extracted netlist and with `--schematic`:

| Figure | Schematic | First layout | Symmetric wiring |
|---|---|---|---|
| `decision_errors` | 0 | 1 | 0 |
| `t_valid_compare_ns` | 0.69 | 1.49 | 1.20 |
| `t_done_ns` | 4.31 | 7.26 | 5.21 |
| `held_mv` | 254 | 1060 | 506 |
| `gain` | 36 | 151 | 72 |
| `bias_mv` | 455 | 452 | 448 |

The systematic offset is gone, and the four decisions now take the same time on either sign. The decisions and the timer are still slower than in the schematic, for reasons found by taking the wiring of chosen nets out of a scratch copy of the extracted netlist:
- Without the wiring of the decision latch's nets (`qp`, `qm`, `none`, `valid` and their internal nodes) `t_valid_compare` is 0.73 ns. Its devices are 0.3 um wide, so even 8 fF of wire dominates them.
- Without the wiring of `cm` and `x`, `t_done` is 4.61 ns. One femtofarad on `cm` moves the held output by about 10 mV at this gain.
- With all wiring taken out, the figures are 0.59 ns, 4.06 ns and 199 mV, so what is left is the wiring and not the junction areas below.
- With the residue set to zero the extracted core holds -152 mV (the schematic 0 mV). Without the wiring of the four stage-2 outputs it holds -31 mV, so the residual offset comes from many couplings of about 0.1 fF around the switches (for example `outm_a` has 0.38 fF to `pre_b` against 0.26 fF on `outp_a`), amplified by a gain twice the intended one.

## Replica timer

The replica timer (`ra_timer`, a quarter-size copy of the strong-arm latch with a trimmed capacitive imbalance) replaced the timer with common-mode caps and a timer node. It is drawn in rows of its own between the latch's load row and the trim decode:
- the replica tail (`Mtail`, `Mamp`, `Mclk`) centred, its `rtail` on a riser on the centre line
- a mirror row with the replica pair (`Mimp`, `Mimm` left, `Mipp`, `Mipm` right, so each input has one inner and one outer gate), the cross-coupled NMOS and the detector `Mdetn` and its twin `Mtwinn` at the ends
- a mirror row with `Mrdp`, `Mrop`, `Mpp`, the header and the equalizer `Mreq` in halves (the right-hand `Mreq` with drain and source exchanged), the PMOS of the detector and twin at the ends
- the load caps `XClp` and `XClm` mirrored with their top plates inside, `XCfix` beside `XClm`, then `Cbias` and `Cdet`
- the seven trim MIMs in one row of their own, placed so that the risers of `fp` and `fm` pass between the third and fourth segment, with the enable switches `Me1` to `Me7` in the row above
- the buffer (`Mb1n`, `Mb1p`, `Mb2n`, `Mb2p`) to the left of the mirrored groups, beside the detector, so `split` and `done` stay off the output lines

In both mirror rows `fp` and `fm` take mirrored lines and risers at 0.75 um either side of the centre line, like `outp` and `outm`. In the pair row `inp` and `inm` take the lines next to the pins, with `sp`, `sm` and one spare line between them and the outputs. `fm` alone reaches `XCfix` and the trim segments, so `fp` is given lines of the same extent that connect to nothing: in the load cap row each output runs on its own side of the centre line over the mirror image of the other's extent, and in the trim row `fp` runs on the top line, two spare lines above the segment nodes. The script supports this through `row.mirror` on a cap row and `row.shadow`.

The sample table had the widened set-reset widths (0.9 um) on the open latch's driver (`Mbn1`, `Mbn2`, `Mbp1`, `Mbp2` of `s2_sample`) as well as on the decision latch. LVS refused this against the schematic (0.3 um), so the sample's four devices are back at 0.3 um.

Extraction with `signoff extract signoff/ra_core.toml ra_core`. The earlier timer's figures come from the layout at its last drawing, extracted against the earlier timer schematic:

| Item | Earlier timer | Replica timer |
|---|---|---|
| Size | 60.5 um by 119.4 um | 49.0 um by 139.2 um, 6820 um2 |
| Wiring capacitance, all nets | 966.1 fF | 963.1 fF |
| `inp`, `inm` | 5.63 fF, 5.29 fF | 10.99 fF, 10.62 fF |
| `inp` to vss, `inm` to vss | 2.55 fF, 2.54 fF | 3.53 fF, 3.79 fF |
| `inp` to `dm`, `inm` to `dp` | 1.96 fF, 2.09 fF | 2.00 fF, 2.14 fF |
| `inp` to the replica's `sp`, `inm` to `sm` | none | 2.02 fF, 2.07 fF |
| `inp` to `inm` | 0.05 fF | 0.79 fF |
| `outp`, `outm` | 25.58 fF, 25.42 fF | 22.26 fF, 22.16 fF |
| replica `fp`, `fm` | none | 25.09 fF, 30.31 fF |
| `fp` to vss, `fm` to vss | none | 10.20 fF, 13.80 fF |
| `fp` to `fm` | none | 4.02 fF |
| `fp`, `fm` to the segment nodes `s1` to `s7` | none | 1.97 fF, 3.70 fF |
| `fp`, `fm` to `clk_ra` | none | 0.55 fF, 0.47 fF |
| `fp`, `fm` to `done` | none | 0.08 fF each |

The replica adds about 5.4 fF to each input, and the difference between `inp` and `inm` stays as it was (0.34 fF before, 0.37 fF now). Every coupling of the inputs to the replica is equal within 0.2 fF except `inp` and `inm` to vss (0.26 fF apart). The replica's couplings to `amp` and the trim enables are under 0.05 fF.

The outputs `fp` and `fm` are not yet equal. `fm` carries 5.2 fF more, mostly to vss and to the segment nodes, from the via stacks, straps and tabs of `XCfix` and the seven trim caps. The dummy lines of `fp` balance the lines of `fm` but not these stacks.

Bench of the core alone at tt (`signoff sim signoff/ra_core.toml ra_core_alone --corner tt --out build/signoff/l3_alone`, and with `--schematic --out build/signoff/l3_alone_s`):

| Figure | Schematic | Extracted |
|---|---|---|
| `decision_errors` | 0 | 0 |
| `t_valid_compare_ns` | 0.52 | 0.77 |
| `gain` | 25.5 | 48.6 |
| `held_p_mv` | 359.1 | 623.4 |
| `held_m_mv` | -358.9 | -744.3 |
| `held_0_mv` | 0.0 | -141.2 |
| `t_done_ns` | 4.01 | 4.77 |

With the coupling capacitors of `fp` and `fm` removed from a scratch copy of the extracted run, the extracted gain is 30.6 and `t_done` 4.06 ns. The wire on the replica outputs adds about 15% to their load, so the replica decides late and the gain rises. The schematic's gain at tt is under the band (26.24 to 37.76) and the extracted gain over it.

`signoff run signoff/ra_core.toml --only drc,lvs,pex` passes DRC (the kit's KLayout deck, without density and antenna rules), LVS and extraction.

The planted fault `tests/faults/ra_core_timer_line.patch` moves `fp` in the trim row onto the line beside `fm`. It adds 4.4 fF between them and moves the extracted gain at tt from 48.6 to 53.0, with DRC and LVS still clean. Because the core without the fault is already outside the band, the fault run cannot yet show that the row catches it.

## Open items

- The replica outputs carry 25 fF and 30 fF of wire, which puts the extracted gain at tt at 48.6. Either the replica loads `XClp` and `XClm` in the schematic must be reduced by roughly the wire they carry (25 fF to 30 fF each, near 8.6 um square), or the risers of `fp` and `fm`, which run 32 um from the pair row to the trim row, must be shortened.
- `fm` carries 5.2 fF more than `fp`, from the stacks of `XCfix` and the trim caps.
- The decision latch needs tracks of a few microns, with spare tracks between `qp` and `qm`, before `t_valid_compare` comes within 10% of the schematic.
- `outp` to `outm` rose to 4.6 fF, because the two outputs now run parallel 1 um apart on either side of the pins in the pair and load rows. Moving `dp` and `dm` to the innermost tracks there would trade it for coupling between `dp` and `dm`.
- The mirror rows made the matched nets longer (`dp` and `dm` from 8 fF to 13 fF, each stage-2 output from 4 fF to 9 fF), because a track is drawn over its partner's extent too.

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
