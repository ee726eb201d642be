# Cost of a whole-circuit conversion

We ran `pemtrix_adc` at tt from a supply ramp (schematic, one ngspice thread, KLU, at most 2 ns a step), first with the sequencer netlist alone and then with the whole converter.

| Run | Simulated | Time points | Analysis time |
|---|---|---|---|
| sequencer netlist alone, 14 ns with one decision and an abort, gear, reltol 1e-4 | 14 ns | 210 | 48 s (22 s with reltol 1e-3) |
| whole converter, one conversion, gear, reltol 1e-4 (plain deck written by `pemtrix/adc.py`) | 270 ns | 2959 | 360 s |
| whole converter, two and a half conversions, trapezoidal (the same deck) | 520 ns | 4670 | 663 s |

With the first sequencer netlist (2832 MOS), one conversion cost about 260 s of CPU against the 30 s that the plan budgeted. Each time point cost about 0.14 s, and the sequencer was 80% of the devices that are evaluated at every Newton iteration. A conversion spends about 1300 points in its 55 ns of activity and only a few in the idle rest of the period.

The sequencer was then rebuilt with latch tokens and latch outputs (1686 MOS, doc/notes/logic-set-latch.md). Three conversions of `adc_demo` at tt (`signoff sim signoff/pemtrix.toml adc_demo --corner tt`, gear, KLU, cshunt 0.1 fF) now take 510 s, or 170 s a conversion.

Looser tolerances did not hold up. trtol 20 cut the points by 43%, and reltol 1e-3 or 3e-4 cut them further, but each of those runs stopped with "timestep too small" somewhere in the first two conversions. The trapezoidal method ran one deck through 2.5 conversions and stopped in another. The benches keep the kit's gear integration and default truncation tolerance, with KLU and 0.1 fF from every node to ground (cshunt).

The sign-off run needs about 200 whole-circuit conversions (ten `adc_dc` runs of fourteen, the ramp with its trim, the speed and start-up runs), about 9.5 CPU-hours at 170 s a conversion. On eight cores that is over an hour of CI, against the 30 minutes that CI aims at.

## Where the time goes

Three conversions of `adc_demo` at tt (`signoff sim signoff/pemtrix.toml adc_demo --corner tt`, schematic) took 547 s of CPU, 182 s a conversion with the power-up shared among them, and gave codes 174, 513 and 767. The deck now ends with `rusage all`, so every log splits the time. On the first 100 ns (power-up and the first conversion's stage 1, inputs +12.3 and +60 mV, tt, schematic) the split was:

| Settings | CPU | Device load | Factor | Solve | Time points | Rejected | Iterations |
|---|---|---|---|---|---|---|---|
| reltol 1e-4 (the benches') | 103 s | 95.5 s | 4.0 s | 1.1 s | 1434 | 429 | 7321 |
| reltol 1e-3 | 72 s | 66.7 s | 3.0 s | 0.8 s | 771 | 214 | 5340 |
| reltol 1e-4, abstol 1e-10, vntol 1e-5 | 143 s | | | | 2355 | | 9503 |

A Newton iteration costs about 13 ms, nearly all of it in the PSP devices, and an accepted point takes seven to ten iterations. The power-up and the idle part of each period are cheap: about 110 of the 1005 accepted points fall in the first 60 ns, and the conversion then takes about 25 points a nanosecond at reltol 1e-4 (10 at 1e-3). A shorter power-up or a longer maximum step would therefore save little.

Looser tolerances did not hold up. At reltol 3e-4 the present demo deck stopped on vref at 279.5 ns, in the second conversion, after 183 s and a first code of 174. At reltol 1e-3 with trtol 15 the first code of the demo deck came out 103 instead of 174 before the run stopped, and ten of eleven decks with pads on the pins stopped on vref (see the note on time-step failures on vref). A looser abstol and vntol cost more points, not fewer.

The one setting that held on the demo deck is trtol 15 at reltol 1e-4: three conversions at tt ran through in 409 s (136 s a conversion, 6963 time points, 32445 iterations) with the same codes, 174, 513 and 767. That is a single deck at one corner, so the benches do not use it yet. It needs the decks of the note on vref at ss_cold and ff_hot and with mismatch samples first, and even then a conversion would cost over four times the budget of 30 s.

## In the sign-off run

The benches now run each DC and ramp conversion in an ngspice process of its own, eight at a time, so that a run stopped on the time step is repeated for one conversion only (note on time-step failures on vref). The power-up and library load that each process repeats add about 15% to a conversion. A sign-off run makes about 170 whole-circuit conversions (ten `adc_dc` runs of 8 or 12, 40 for the ramp, 7 for each start-up run and 3 for each speed run), and in the last sign-off run about 30 processes were repeated once or twice.

The last full sign-off run (`.ci/run` on a clean clone at eight cores, schematic) took 98 minutes of wall time, 91 of them in the sign-off's spec check, with 15 to 29 processes on the eight cores for most of the run. It used about 12 to 13 CPU-hours, against the 3.5 CPU-hours that CI aims at. The runs' own timers are no measure of CPU there, since they count wall time and the processes shared the cores.

## Tolerance against accuracy

We ran the 24 conversions of `adc_dc` at tt and at tt sample 2 from the last sign-off run again at reltol 3e-4, each deck otherwise as it was (schematic, gear, KLU, cshunt 0.1 fF). The 13 that ran through took 25% fewer Newton iterations than at reltol 1e-4, but their codes moved by -3 to +2 LSB, and 11 of the 24 stopped on the time step, against 4 at 1e-4. A code that moves by 3 LSB with the tolerance is not a sign-off figure, and longer steps make the stops of the note on vref more likely, so the benches keep reltol 1e-4.

Each conversion now ends 2 ns after the clock edge that follows it, where an unfinished conversion is ended and its `drdy` raised, and no longer at the next sampling edge. That drops the 40 ns of tracking that no figure reads, about a tenth of a conversion's time points.

The sequencer is now 1274 MOS instead of 1686, its decision flip-flops having become set-reset latches of kit gates (note on the decision latches). The two conversions of `held_residue` at tt (`signoff sim signoff/pemtrix.toml held_residue --corner tt`, schematic, ending at the next clock edge, with three to seven other simulations on the eight cores) took 152 and 140 s, with 13,849 and 13,281 Newton iterations over about 2,300 accepted and 1,000 rejected time points. That is 11 ms an iteration against 13 ms before, and about 150 s a conversion, still five times the 30 s that the plan budgets.

## In the latest sign-off run

`.ci/run` on a clean clone (schematic, eight cores) took 104 minutes of wall time, 94 of them in the spec check and 9 in the planted faults, and the machine was busy for 12.4 CPU-hours over it. Split by the ngspice time in the logs, `adc_dc` took about 7.9 of those hours and `adc_ramp` 2.3, and every block bench together under 2. Thirteen of about 190 whole-circuit processes stopped once or more and were repeated, and all of them gave figures. This is about what the run before took, but that figure was estimated from the machine's load and not measured, so the two runs cannot tell how much the smaller sequencer and the shorter runs saved. The busy CPU time here was read from the kernel's counters over the run, and includes the little else that ran on the machine.

## Trapezoidal integration

We ran ten decks of `adc_dc` from the latest sign-off run again with plain ngspice, each as it was (schematic, KLU, cshunt 0.1 fF, reltol 1e-4) except for the integration method and the largest step. Inputs are counted from 0 in the bench's list of eight. The reference is gear at trtol 7, the benches' setting until now, and on two decks gear at trtol 3.

| Deck | Gear, trtol 7 | Gear, trtol 3 | Trap, step 2 ns | Trap, step 0.2 ns |
|---|---|---|---|---|
| tt sample 1, code 4, input 0 | 84 (13,449 iterations) | 84 (17,054) | 84 (10,494) | 83 (11,116) |
| tt sample 1, code 4, input 5 | 690 | | 690 (10,515) | |
| tt sample 1, code 4, input 3 | 482 | | 482 (10,744) | |
| tt sample 3, code 4, input 4 | 553 (13,488) | | 553 (10,431) | |
| tt, code 4, input 2 | 340 (13,650) | | stopped at 62 ns | 341 (11,643) |
| ss_cold sample 1, code 0, input 2 | 371 | | 371 (11,068) | 371 (11,183) |
| ss_cold sample 1, code 0, input 6 | 819 | | stopped at 63 ns | 819 (11,216) |
| ss_cold sample 2, code 0, input 0 | 61 (14,388) | | 61 (11,043) | |
| ff_hot sample 1, code 7, input 5 | 664 | 666 (16,208) | 665 (9,876) | 667 (10,690) |
| ff_hot sample 3, code 4, input 2 | 359 (13,357) | | stopped at 62 ns | 357 (10,895) |

Trapezoidal integration takes 16 to 22% fewer iterations than gear. With steps of up to 2 ns, three of ten decks stopped at the first trip of async_clock after the long steps of the acquisition; with steps of at most 0.2 ns none of the six decks stopped. Its codes lie within 1 LSB of gear's at tt and ss_cold and within 2 LSB at ff_hot, where gear's own trtol moves the code by 2 LSB. The benches now use trapezoidal integration with steps of at most 0.2 ns, and fall back to gear for a run that stops.

## Runs that end after drdy

A single conversion's run now stops 1.5 ns after its `drdy`, after first waiting for the previous `drdy` to fall, instead of 2 ns after the next clock edge. The idle tail held a quarter of the time points, at the 0.2 ns step limit, and dropping it took a conversion at tt from 153.5 to 131.4 s of CPU (note on the gate-level sequencer). Only the power run of `adc_dc` still reads whole periods. The mixed view of the sequencer, with its code arithmetic in Icarus, then cost about 35% more than the transistor-level sequencer, because ngspice cuts trtol to 1 in any circuit with an XSPICE device (see below).

The sign-off run of commit 0aa4e25 (`.ci/run` on a clean clone, eight cores, schematic) took 83.4 minutes and 10.25 CPU-hours of busy machine time. `adc_dc` used 216 CPU-minutes over 100 conversions, about 130 s each, and `ra_gain`, now with three mismatch samples at every corner, 137 minutes with its planted fault. The split by bench is in the README.

## Mixed view and shorter trim searches

With `xtrtol=7` the mixed view steps as the transistor view does, and a conversion at tt took 73 to 89 s of CPU against 116 s at transistor level on the same machine (note on the gate-level sequencer). The trim conversions and the eight inputs of `adc_dc`'s mismatch samples, the trim and ramp of `adc_ramp`, `adc_demo` and `adc_startup` at ss_cold and ff_hot now use it. Single runs at one corner each (`signoff sim`, schematic) gave:

| Run | Before (sign-off run of 0aa4e25) | Now | Figures |
|---|---|---|---|
| `adc_dc`, ff_hot, three samples | 1440 to 1522 s each | 1037 to 1054 s each | inl 0.84 to 2.38 LSB, worst error 2.46 to 12.46 LSB, trim codes 2 to 7, as before |
| `adc_startup`, ff_hot | 679 s | 559 s | 0 missed, first good conversion 0, as before |
| `adc_demo`, tt | 6 minutes | 220 s | codes 169, 518 and 769, as before |
| `ra_gain`, ss_cold, three samples | 490 to 493 s each | 343 to 354 s each | gains 13.41, 15.03 and 20.08 at code 0, as before |
| `ra_temp`, tt | 647 s | 275 s | 32.72 at 0 C, 30.82 at 70 C, code 4, as before |

The samples of `ra_gain` and the 27 C search of `ra_temp` measure only the codes of the binary search (three, or four where every code falls short and the search ends on code 0), one deck a code, since no row reads the other codes there. The nominal runs of `ra_gain` still measure all eight codes, which the trim-step rows read.

Two settings were tried and dropped. A largest step of 200 ps in the core's bench, instead of 100 ps, saved 14% of `ra_gain` at tt but moved the gain at code 4 from 32.30 to 32.60 and the trimmed code from 4 to 5. The Newton iteration limit itl4 changed no iteration of a conversion, so its rejected steps are truncation rejects.

The sign-off run of commit 01bf130 (`.ci/run` on a clean clone, eight cores, schematic), with the model and the sequencer's OpenROAD flow added, took 77.7 minutes and 8.77 CPU-hours of busy machine time, against 10.25 hours and 83.4 minutes before. `adc_dc` used 150 CPU-minutes, its 96 mixed-view conversions about 88 s each, and `adc_ramp` 61. The split by bench is in the README. Every figure of the gain, DC, ramp, speed and start-up rows is as in the run before, except the fitted-line distance of `adc_dc` at tt sample 2, 3.04 LSB against 2.95, and the mixed and transistor views agreed on every compared conversion at all three corners.

## Truncation tolerance 15, and the floor that is left

The header of `signoff/pemtrix.toml` now gives ngspice trtol 15 instead of its default of 7, and the mixed view takes `xtrtol=15`, so both views still step by one rule. Runs at one corner each (`signoff sim`, schematic, the two settings side by side on an otherwise idle machine):

| Run | trtol 7 | trtol 15 | Figures at 15 against 7 |
|---|---|---|---|
| `ra_gain`, tt, nominal and three samples | 1434 s | 1182 s | nominal gain at code 4 32.59 against 32.66, untrimmed 32.22 against 32.30, trim code 4 in both, steps 2.90 to 4.09% against 2.93 to 3.96%, distance from the line 0.868 against 0.879 LSB2; sample gains 22.37 to 28.56 against 22.45 to 28.60, trim code 0 in both |
| `adc_dc`, ss_cold, nominal and two samples (mixed view) | 828, 838 and 830 s | 658, 721 and 740 s | the same codes in the nominal run and sample 1; in sample 2 one code of eight 460 against 459 and the fitted-line distance 5.26 against 5.39 LSB; one process in each sample stopped on the time step at 15 and gave its figures on the first repeat, none at 7 |

A held voltage is another matter. `held_residue` at tt with every deck at 15 held 286.75 and -293.21 mV in the converter against 281.88 and -290.85 mV at 7, and its two views of the sequencer differed by 1.57% on one input, against the row's 1% and 0.22% at 7, so `logic_views_agree` failed. The converter's decks in `held_residue` therefore take trtol 7 (and `xtrtol=7`) on top of the header, and at tt they again gave 281.88 and -290.85 mV, views within 0.22%, and 5.45% against the block bench, whose own held residue moved from 298.7 to 298.1 mV at 15 (`signoff sim signoff/pemtrix.toml held_residue --corner tt --samples 0`, both settings). The benches that read codes keep 15.

Earlier single decks at 15 gave the same codes as at 7: 16 of 16 compared conversions at ff_hot, with 18 to 20% fewer Newton iterations, and the three conversions of `adc_demo` at tt (169, 518 and 769, 22,520 against 28,064 iterations). A gain that moves by 0.2% and one code of 24 that moves by 1 LSB are inside what the rows resolve; the benches keep reltol 1e-4, which moved codes by 3 LSB when loosened (above).

Two other cuts went in with it. The mismatch samples of `ra_gain` no longer sweep the residue over the span at the trimmed code, since no row reads the law of a sample, and the nominal run's eight codes run as eight decks side by side rather than one after another (the same figures as before at tt, and less wall time). The model's planted fault is judged on a project row of the SNDR at tt alone (`sndr_near_nyquist_typical`, at least 54 dB), the one corner where the row is met without the fault, so the fault runs the model once instead of three times.

### Why 5 CPU-hours is out of reach with the locked rows

The cost of one whole-circuit conversion is set by the devices that ngspice evaluates at every Newton iteration. On the runs above an iteration costs about 4.2 ms with the analog blocks alone and about 9.8 ms with the mixed view's sequencer, of which the cells kept at transistor level (about 600 MOS in the racing cells, the strobe gates, the token and decision latches, and the cells on analog nets) take about 3.9 ms. Those cells cannot move into Icarus: the tightest race that finding 33 names has 49 ps of margin, and the mixed view's delays are off the transistors' by -46 to +70 ps (note on the gate-level sequencer), so an Icarus copy of those cells could decide the race the other way. With every other cell of the sequencer already in Icarus, a conversion would still cost about 63 s.

The locked rows ask for about 180 whole-circuit conversions a run: eight or twelve in each of the nine mismatch samples of `adc_dc` plus its nominal and power runs, the 44 of `adc_ramp`, the start-up and speed runs, and the held-residue check with its view comparison. At 63 s that is 3.15 CPU-hours, the block benches (`ra_gain` with three trimmed samples at each corner, `ra_temp`, `mode_offset` over 30 samples, the model) need about 2.5 more, and synthesis, the layout checks, the logic benches and the planted faults about 0.6. The floor is about 6.25 CPU-hours against the 5 that the run must fit, and 3.5 for two cores; the present run is above that floor by the sequencer cells that are still at transistor level outside the races.

Three recorded attempts have brought the run from 12.4 to 8.77 CPU-hours and further (the README gives the figure of the run of the tree that lands):

1. The mixed view of the sequencer with the transistor view's truncation tolerance (`xtrtol`), 23 to 37% off a conversion.
2. Trapezoidal integration with steps of at most 0.2 ns, runs that end 1.5 ns after `drdy`, and trim searches in the samples of `ra_gain` and in `ra_temp` that measure only the codes they visit.
3. trtol 15 in both views, no sweep in the samples of `ra_gain`, the model's fault at tt alone, and the nominal codes of `ra_gain` side by side.

The sign-off run of commit 1f4661a (`.ci/run` on a clean clone, eight cores, schematic), with these cuts and `held_residue` at six inputs, took 8.34 CPU-hours and 93.2 minutes. Two of its mixed-view processes stopped working and held their slots for 60 minutes each with little CPU (note on the gate-level sequencer), which set the wall time. Its per-bench CPU was not kept. The budget row stays in `signoff/pending` as `ci:busy_cpu` with that figure. What would close it is fewer conversions in the locked rows themselves, or a sequencer whose racing cells are modelled to within their margin at gate level, which ngspice's digital event queue with the SDF of one Liberty does not give.
