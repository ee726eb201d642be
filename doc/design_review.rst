Design review
=============

The plan was reviewed before design by reviewers who saw only the specification and the plan, and a second review of the plan followed. Each finding below gives the failing case, its severity, what we changed (or why nothing), and the bench or recorded run that covers it. Figures named here come from the schematic unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``done`` went through the sequencer's standard cells before the stage-2 switches opened, so the latch kept regenerating for 0.25 to 0.6 ns more than ``ra_gain`` saw, a gain error of 2 to 5 times.
     - fatal
     - ``done`` asserts ``stop`` inside ``ra_core``, which freezes both latch outputs, then opens ``s2_sample``. The sequencer never carries the hold instant.
     - ``ra_gain`` simulates the stop path with the stage-2 DACs as load. ``held_residue`` compares the held residue inside two conversions at tt with ``ra_gain`` (held_residue_check, in ``signoff/pending``) and converts the same inputs again with 50 ps added after ``done``: the held residue grew by 3.9% and 4.3% (``held_delay50_change_pct`` 4.1%), about 0.08% of gain a picosecond (note on the held residue against the hold instant).
   * - 2
     - Integration alone gives a gain of about 10, not 32.
     - fatal
     - The gain is A_int times exp(t_r / tau), and the timer fires during regeneration.
     - ``ra_gain`` prints ``gain_trip`` and ``gain_hold`` and the gain at all eight codes.
   * - 3
     - gm/ID of the input pair moves by +10% and -12.5% from 27 C to 0 and 70 C, taking the gain outside 10% with a 27 C trim.
     - fatal
     - Input pair inversion level, timer node capacitance and tail-current coefficient are balanced for the temperature terms.
     - ``ra_temp`` at every corner (rows residue_gain_cold and residue_gain_hot).
   * - 4
     - A separate stage-1 comparator shifts the held span by 32 times its offset against the latch.
     - serious
     - The residue amplifier latch makes every stage-1 decision.
     - ``adc_dc`` places two inputs within 0.05 LSB1 of a stage-1 transition.
   * - 5
     - At ss_cold the falling output compresses near 0.26 V, the timer fires early on large residues, and CMOS switches near mid-rail conduct weakly.
     - serious
     - The latch is frozen before ``s2_sample`` opens. Switches are sized at ss_cold.
     - ``ra_gain`` prints ``linearity_lsb2`` and ``monotonic`` over plus or minus 0.75 LSB1 at every corner.
   * - 6
     - Binary timer segments stepped unevenly and the trim range did not cover the corners.
     - serious
     - The trim code is decoded in ``ra_timer`` into even steps of at most 6%.
     - ``ra_gain`` prints ``trim_step_max_pct`` and ``trim_step_min_pct``, held by goals. A planted fault swaps two trim bits.
   * - 7
     - One valid-derived clock on every flip-flop cost 125 uW.
     - serious
     - Token chain with one strobe a step, so no decision latch is set more than once a conversion.
     - ``adc_dc`` prints the power and the sequencer's share apart.
   * - 8
     - Whole-circuit conversions could take 60 to 150 s each, 3 to 8 CPU-hours in all.
     - fatal for CI
     - Short trim by conversions, ramp and DC inputs split over parallel processes, KLU, only measured nodes saved. The sequencer was rebuilt from 2832 to 1686 MOS, and a conversion then cost about 170 s at tt against the 30 s budget (the note on the cost of a whole-circuit conversion). The sequencer is now 1274 MOS, not yet timed in a whole conversion.
     - The README's table of run times per bench. The last sign-off run took 69 minutes on eight cores.
   * - 9
     - A slow tail bias and a sequencer that waits for ``done`` could hang after power-up.
     - serious
     - ``ra_bias`` is always on. A rising clock edge ends any conversion and still raises ``drdy``. The sequencer has no power-on reset, so ``rst_n`` is held low until the supplies have settled.
     - ``adc_startup`` (rows startup_drdy and startup_time). ``logic_bench`` withholds ``valid`` and ``done``.
   * - 10
     - The SNDR budget left out quantisation.
     - serious
     - The budget lists quantisation and takes the worst of 20 seeds.
     - Waits for the model, which is not built yet (listed in ``signoff/pending``).
   * - 11
     - ``2 * code = 32 * D1 + D2 + 1023`` gave 511 at mid-scale, and D2's coding was open.
     - minor
     - ``2 * code + e = 32 * D1 + D2 + 1024`` with D2 in two's complement, floor quantisation.
     - ``logic_bench`` checks every (D1, D2) pair on the RTL and the netlist.
   * - 12
     - 40 ns of acquisition plus 70 ns of conversion missed the 100 ns stretch row.
     - serious (stretch)
     - 20 ns of acquisition, 90 ns cycle budget.
     - ``adc_speed`` at ss_cold, 0 and 70 C.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The gain-setting edge passed through synthesised logic outside the judged core.
     - fatal
     - As first review finding 1: the hold instant stays inside ``ra_core``.
     - ``ra_gain`` with the stop path and both stage-2 DACs as load.
   * - 2
     - Stage-1 top plates reach 1.33 V above a 1.08 V supply, where a PMOS reset leaks.
     - serious
     - Confirmed on the first cut: 7% of an MSB move lost and 19.6 mV of droop in 28 ns at ff, 70 C, 1.08 V. The reset is now an NMOS with a bootstrapped gate (droop 0.003 mV).
     - ``s1_dac_tran`` at ff_hot and 1.08 V, kept as a project row.
   * - 3
     - Evenly spaced DC inputs and a 32-point ramp with a step of exactly 2 LSB1 test one residue.
     - serious
     - The eight DC inputs spread their residues over both signs and the quarters they reach. The ramp advances 2.019 LSB1 a conversion.
     - ``adc_dc`` and ``adc_ramp``. A pytest case checks the spread of the inputs.
   * - 4
     - A 12 mV offset between comparator and latch would need 834 mV of held swing.
     - serious
     - One latch makes both kinds of decision, but its threshold is not the same in both modes: the cross-coupled NMOS pair's mismatch moves the amplifier's threshold 3.5 times as far as the comparator's.
     - ``mode_offset`` over 30 samples at tt: the difference has a sigma of 17.7 mV against 2 mV at 3 sigma, and stands in ``signoff/pending``.
   * - 5
     - Nothing told the sequencer when the latch's sign was valid after amplification.
     - serious
     - After the switches open, ``stop`` is released and the latch regenerates fully. ``ra_decision`` raises ``valid`` only at logic levels, and in amplifier mode not before the switches are open.
     - ``ra_core_tran`` prints ``valid_after_open_ns`` (0.04 ns at tt, 0.44 ns at ff_hot), and every whole-circuit bench registers the sign this way.

Review of the first landed design
---------------------------------

The first landed design (whole converter at typical, schematic) was reviewed by reading the block netlists, the sequencer, the benches and the notes, by a whole-circuit run at tt with internal nodes saved, and by runs of the latch alone at three corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The residue amplifier held a comparator's output: -327 mV for a residue of +1.5 mV at tt, gain about 220 near zero. The 1.7 kohm stage-2 switches let the latch's own nodes saturate before the DACs followed, and the dynamic-OR timer fired at the same swing for every residue.
     - fatal
     - Boosted NMOS stage-2 switches whose gates track the latch outputs about 1 V above them. The timer is now a quarter-size replica of the latch with a trimmed capacitive imbalance, which decides when the latch has reached its gain and so follows the regeneration speed: on the schematic the untrimmed gain spans 17.5 to 41.6 over the corners, against 8.9 to 80.7 for the earlier timer that sensed the outputs' common mode (note on the replica timer). At tt the law is a line. ss_cold and ff_hot still miss, because a capacitive imbalance is a current and not a voltage, and the stop path is gate delay.
     - ``ra_gain`` prints the held residue on 13 points from -0.75 to +0.75 LSB1 (``held_mv_*``). Project rows residue_linearity and residue_monotonic hold it at every corner; the corners that miss stand in ``signoff/pending``.
   * - 14
     - ``pre_b = NAND(amp, !clk_ra)`` turned the DAC equalizers on after the hold, because ``clk_ra`` falls while ``amp`` is still high, and cleared the held residue before stage 2 read it. This was the stuck stage-2 result.
     - fatal
     - The equalizers take ``pass`` in place of ``amp``, so they act only while the switches are closed before the amplifying fire. ``ra_bench`` lowers ``clk_ra`` before ``amp``, as the converter does.
     - The whole-circuit benches at tt (``adc_ramp``, ``adc_dc``), and ``held_residue``, which compares the held residue inside two conversions at tt with ``ra_core``'s own bench at the same residues (project row held_residue_check, 2%). It found a DAC precharge that depended on the previous conversion, now fixed; about 20% remains and the row stands in ``signoff/pending`` (note on the residue gain inside the converter).
   * - 15
     - The trim searches and ``ra_temp`` took a two-point slope through plus and minus 0.46 LSB1, which read near 32 where the span slope read 35.2.
     - serious
     - Every gain figure and trim decision is a least-squares slope over five points in plus or minus 0.5 LSB1.
     - pytest: a bowed law whose two-point slope is 12% above its span slope reads the span slope.
   * - 16
     - The trim by conversions took two inputs 0.05 LSB1 inside one stage-1 bin. A latch offset of 0.18 LSB1 moved one of them into the next bin and the search walked away from 32.
     - serious
     - The trim converts four of the DC inputs at each code it tries and fits the stage-2 part of each code against its residue, with the stage-1 sum of each conversion read from the DAC controls. The fit needs no knowledge of the offset or of the bin. The first try is the middle code and the second the code that its gain predicts, and the other four DC inputs are converted only at the code that is kept. Four whole codes resolve the gain to about 3%, and to 7% in the worst case of the pytest grid, against the 2% that the finding asked for. That is a little over one trim step, which the DC rows tolerate but a finer trim would not.
     - pytest: converters with a latch offset of -0.3 to 0.45 LSB1 and gains of 16 to 38, and walks from gains of 28 and 36 that must go the right way.
   * - 17
     - At ss_cold the held common mode of about 0.5 V left both devices of each CMOS stage-2 switch near threshold.
     - serious
     - The switches are boosted NMOS devices whose gate-source voltage stays near vdd whatever the common mode.
     - ``ra_gain`` at ss_cold, and ``stage2_tran``, which holds its residue through the real ``s2_sample`` and prints the switch resistance at the held levels: 237, 333 and 202 ohm at tt, ss_cold and ff_hot, with no decision error at any corner.
   * - 18
     - The abort path raises ``drdy`` on every clock edge, so ``missed_drdy`` could not fail, and one untrimmed input with an 8 LSB limit let a dead stage 2 pass.
     - serious
     - Only a ``drdy`` before the next rising clock edge counts. Three inputs in different bins, each code judged against its ideal code (8 LSB) and against the settled code of the same input (2 LSB). The bench converts at the middle trim code, not a trimmed one, because a trim would add 8 to 16 conversions at each corner.
     - pytest: made-up waveforms with ``drdy`` from aborts only, and a stage 2 that starts dead, each of which must fail.
   * - 19
     - About a third of the whole-circuit runs stopped with "timestep too small" at vref.
     - serious
     - No element is at fault. At the stop the solution is NaN on every node and vref is only the first free node in the list. The first Newton iterate over a long step into the trip of a settling delay in ``async_clock`` overflows in PSP, which has no voltage limiting, and ngspice's OSDI devices start every shorter step from that iterate rather than from the accepted solution, so the run cannot recover (the note on time-step failures on vref, with ``set ngdebug``). Any change to the numerics moves the stop to another run. Pins get 100 fF, each DC and ramp conversion runs in a process of its own, and a stopped process is repeated with up to five other settings.
     - Every whole-circuit run of the sign-off, which fails its row when it stops. Each bench prints ``retried_runs`` and ``stopped_runs``.
   * - 20
     - A conversion cost 170 s of CPU against 30 s, and the sign-off took 69 minutes on eight cores.
     - serious for CI
     - Not met. The cost is device evaluation (the note on the cost of a whole-circuit conversion). The sequencer went from 1686 to 1274 MOS, each run ends at the clock edge after its conversion, the trim and the DC result share conversions, and each conversion runs alone so that a repeat costs one conversion. A conversion now costs about 150 s, and about 120 s since the whole-circuit runs integrate by the trapezoidal rule with steps of at most 0.2 ns, which kept codes within 1 to 2 LSB of gear's on ten decks and stopped none of six (note on the cost of a whole-circuit conversion). Looser tolerances were tried and refused, because reltol 3e-4 moved codes by up to 3 LSB. The last sign-off run took 104 minutes on eight cores and 12.4 CPU-hours, against 90 minutes and 3.5 CPU-hours.
     - The README's table of runs, conversions and CPU per bench, and CI's wall time.
   * - 21
     - The locked goal on the untrimmed gain named a bench figure that a run of kind models does not offer to goals.
     - minor
     - The lock carries it as the stretch row residue_gain_untrimmed.
     - The sign-off table prints it at every corner.

Second review of the landed design
----------------------------------

The design after the replica timer and the first drawing of ``ra_core`` was reviewed by reading the cells, the layout script, the notes and the pending list, and by runs of that tree. A second reader then went through the changed plan by hand. Rows 22 to 30 come from the first part and rows 31 to 35 from the second.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - ``ra_gain`` at tt with six mismatch samples gave untrimmed gains from 18.4 to 27.2 against 32.29 nominal, and in one sample ``done`` never rose. The quarter-size replica has about 30 mV of offset sigma against an imbalance of about 25 mV.
     - fatal
     - Open. The plan now cancels the replica's offset as an amplifier to about 0.5 mV sigma by a power-up null, builds both tails as one common-centroid array, and bounds the stop of a die whose replica never decides.
     - The lock's ``residue_gain_trimmed`` runs three samples at every corner, each trimmed on its own (in ``signoff/pending``). A replica bench over 30 samples is still to be written.
   * - 23
     - The untrimmed gain spreads 2.5 to 1 over the corners (18.59 at ss_cold, 46.03 at ff_hot), while the trim covers 1.17 to 1.28. A capacitive imbalance is a current ratio whose input-referred value follows 1/(gm/ID).
     - fatal
     - Open. The plan moves the imbalance to a voltage at the replica's gates, copies the whole path at a quarter scale, takes the detection level as a ratio of the replica's outputs and trims that level in geometric steps of at least 1.44 over the code range.
     - ``ra_gain`` at every corner, with ``trim_steps_even`` and the untrimmed stretch row.
   * - 24
     - The extracted core gave a gain of 48.63 at the middle code at tt against 25.53 on the schematic, because the replica's outputs carry full-size wires (25.1 and 30.3 fF, 4.0 fF between them).
     - serious
     - Open until the timer is rebuilt. The core is to be drawn again with the replica's loads and trim capacitors in its own rows, a vss line between its outputs and dummy via stacks.
     - ``core_gain`` in ``signoff/ra_core.toml`` (pending) and a comparison of the extracted core against its schematic, still to be written.
   * - 25
     - Away from the two residues that ``held_residue`` checks, the converter held 15.5% above and 20.2% below the block bench.
     - serious
     - Open. The cause is still to be found among the DAC load and precharge, stage-2 kickback, the hold instant and the reference network. The trim of ``adc_dc`` stays a trim by conversions, so the DC rows do not rest on the block bench's gain.
     - ``held_residue_check`` (pending), now at six residues from -0.55 to +0.55 LSB1: the converter holds 0.86 of the block bench's residue near zero and 0.89 at the ends at tt (note on the residue gain inside the converter).
   * - 26
     - The mode offset is -24.6 and +22.3 mV at mean minus and plus 3 sigma against 2 mV, set by the cross-coupled NMOS pair, which is drawn back to back without dummies.
     - serious
     - Open. The pair is to be kept from conducting during integration, made larger and drawn common-centroid with dummies.
     - ``mode_offset`` over 30 samples (pending).
   * - 27
     - The layout script has grown a general placer and router, two matched rows are mirrored about 15.825 um rather than the 16.5 um centre line, and the sizes are a second copy of ``cells/``.
     - serious
     - Open. A short script that reads the sizes from the cell netlists and places rows by hand will replace it.
     - DRC and LVS in ``signoff/ra_core.toml``.
   * - 28
     - The planted layout fault cannot be caught, because ``core_gain`` fails without it.
     - serious
     - Open, with finding 24. The row is to compare the extracted core's gain and ``t_done`` with the schematic's.
     - The fault's pending row in ``signoff/pending``.
   * - 29
     - Pending figures and the README named an earlier tree's runs.
     - serious
     - Every figure in ``signoff/pending`` and the README now names the run of the tree it lands with.
     - The README's results table and the pending rows, from the last ``.ci/run``.
   * - 30
     - The sign-off took 12.4 CPU-hours and 104 minutes on eight cores, so CI could neither grow nor run on two cores.
     - fatal for landing
     - In part. Each single-conversion run ends 1.5 ns after its ``drdy`` (14% off a conversion). ngspice had cut trtol to 1 for the mixed view's XSPICE devices; with ``xtrtol=7`` a mixed-view conversion costs about 88 s against 130 s at transistor level, and the DC samples, the ramp, the demo and the start-up at ss_cold and ff_hot use it. The samples of ``ra_gain`` and the 27 C search of ``ra_temp`` measure only the codes of the binary search. The sign-off run of commit 01bf130, with the model and the flow added, took 8.77 CPU-hours and 77.7 minutes on eight cores, against 5 CPU-hours and 45 minutes; the 72 conversions that the DC rows' nine samples need at least cost about 1.8 CPU-hours alone. With trtol 15 in the benches that read codes and fewer block runs, the run of commit 1f4661a took 8.34 CPU-hours and 93.2 minutes, two hung mixed-view processes lengthening the wall time; the floor of the locked rows is about 6.25 CPU-hours (note on whole-circuit cost), so the row stands as ``ci:busy_cpu`` in ``signoff/pending``.
     - The README's table of CPU per bench, and the busy CPU and wall time of the last ``.ci/run``.
   * - 31
     - A null fired beside the comparator decisions cancels the replica's comparator offset, not its offset as an amplifier, which differs by about 7.7 mV sigma.
     - fatal
     - Open, with finding 22. The null is to fire the replica in its amplifying configuration with the imbalance switched out, on its own long clock, or to balance the trip times at plus and minus the imbalance.
     - The replica bench's remaining offset after the null, still to be written.
   * - 32
     - A charge pump needs about 38 decisions to null a die at minus 3 sigma, and a power-up search ends on the replica's noise, so a trim found once would not hold after the next power-up.
     - serious
     - Open, with finding 22. A power-up search within five conversions with an averaged last step, the trim acting on the detection level, and at least 30 mV of imbalance at code 0.
     - The replica bench from a supply ramp, still to be written.
   * - 33
     - The decision latches keep their zero side clear only if ``dec_ra`` rises within 49 ps of ``valid_ra`` at the fast Liberty, while the gate-level view's delays are -34% to +52% off.
     - serious
     - The mixed view keeps every strobe gate, token, mark and decision latch, the clear, every cell on an analog net and the cones that drive the DAC controls and ``drdy`` at transistor level. Only the code arithmetic and its output latches (46 cells, 416 MOS) run in Icarus.
     - ``logic_margin``: the logic bench at the slow and fast Liberty with that part's delays scaled by 0.66 and by 1.52 and its zero arcs filled (logic_margin_failures).
   * - 34
     - A row demanding equal codes from both views fails on numerics at tt, because the time grid alone moved codes by 1 LSB.
     - serious
     - The views are compared on equal stage-1 bits, D2 within 1 LSB2 and the held residue within 1%, on inputs at least 0.2 LSB1 from a stage-1 transition.
     - ``logic_views_agree`` in ``held_residue`` at tt, and ``logic_views_agree_corners`` on one input in each of two mismatch samples at ss_cold and ff_hot.
   * - 35
     - At 30 s and 150 s a conversion the locked rows alone need 4.8 to 5.1 CPU-hours before the model, the replica bench and the flow.
     - serious
     - One conversion was measured in each view with ``rusage all`` before the budget was set (note on the gate-level sequencer): 73 to 89 s in the mixed view and 116 s at transistor level on an idle machine, not the 30 s the plan assumed. The budget is not met: see finding 30.
     - The README's busy CPU and wall time of the last ``.ci/run``.

Review of the nulled timer plan
-------------------------------

The plan of the nulled replica timer (note on that plan) was given, with the specification, to a reviewer who had no part in it, before any of it was built. The reviewer read the plan against the specification, the architecture and the findings above, checked its numbers by hand, and ran small decks of its own: a full-size latch at the planned sizes with 300 ohm and 0.55 pF a side at tt (1.08, 1.2 and 1.32 V, 0 and 70 C), ss_cold and ff_hot, a strong-arm sense stage of replica fingers, latches at three input common modes, and a Monte Carlo of the planned search in Python (seed 12345). Those decks are not part of the project. No mismatch Monte Carlo was run in SPICE for this review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - Switches in the sources of the cross-coupled NMOS pair, open until the outputs' common mode drops, leave the outputs no path to the input pair. In the reviewer's latch deck the outputs fell by 0.0000 V in 15 ns at all seven conditions, so neither decisions nor amplification resolve.
     - fatal
     - Open. The pair must conduct during integration, for example with its gates on a common node and the cross-coupling closed at regeneration, released for latch and replica by one signal. The mode offset is measured on the changed latch before the timer is sized.
     - ``mode_offset`` over 30 samples (pending).
   * - 37
     - A clocked strong-arm sense stage on the divider nodes decides once at its clock and cannot wait for a crossing: in the reviewer's deck it chose the uncrossed side at all three corners, so ``done`` never rises. Its own offset, about 12 mV sigma by hand, moves the gain by 11 to 17% a sigma and is outside the null.
     - fatal
     - Open. The detector must be continuous in time and nulled with the replica, or the ratio must be folded into the replica; its delay is shown in units of tau at three corners, or the gate delay is budgeted.
     - The replica bench over 30 samples, still to be written.
   * - 38
     - The ratio of the output drops does not scale with vdd while V_eq does, so the gain spreads 1.28 to 1 over 1.08 to 1.32 V at tt alone. The gain goes as about (k - 1)/(k + 1) times the common-mode drop, so 5.4% steps of k gave 7.8 to 14% steps of gain and code 0 over code 7 of 1.79 to 2.21. The replica is compressed by 4 to 27% at the fire.
     - fatal
     - Open. The detection level is to scale as V_eq does, be blanked on a level rather than a delay, and have its steps sized from the measured gain at each corner, with the replica linear at the fire.
     - ``ra_gain`` at every corner (``trim_steps_even``, the stretch row of the untrimmed gain).
   * - 39
     - The NMOS pair weighs 0.44 to 2.16 in the replica's amplifier offset over supply and corner, so its offset is about 17 mV sigma at tt and 29 to 34 mV at ss_cold and at tt and 1.08 V (hand), beyond a null range of plus or minus 58 mV for 5 to 9% of dies. The nulled offset drifts by about 1.16 mV sigma from 27 to 70 C.
     - fatal
     - Open. The mode offset is fixed first, the null's range sized for 4 sigma at the worst corner, and the drift either re-nulled in the background or carried in ``ra_temp`` from the 27 C null.
     - The replica bench's remaining offset at every corner, and ``ra_temp``.
   * - 40
     - Replica gates reset to ``vref`` sit about 36 mV above the top plates' common mode at amplification, which moved the gain by -1.4% at tt, +8.8% at ss_cold and -7.4% at ff_hot in the reviewer's deck.
     - serious
     - Open. V_eq is to be applied as plus and minus half on the two gates, and the gates held at the top plates' common mode.
     - ``ra_gain`` on the real stage-1 array at every corner.
   * - 41
     - One replica tail finger of 6 um by 1 um has about 1.6 mV sigma, and 1% of replica tail current moves the gain by 1.3 to 3.2% over the corners, so the tail ratio alone is 6.9 to 10.2% of gain at 3 sigma.
     - serious
     - Open. More replica fingers in the common-centroid tail array, and the measured leverage in the budget.
     - The replica bench's untrimmed gain spread over 30 samples.
   * - 42
     - The gate node is about 660 fF with every array, so V_eq is 32.7 mV and the range plus or minus 57.8 mV. A truncating bisection leaves 0.29 mV rms, and with 0.7 mV of decision noise and a majority of three on the last bit the residual is 0.61 mV rms (5.6% of V_eq at 3 sigma, against 5%). The replica's noise gives about 2.1% rms of gain jitter at every amplification.
     - serious
     - Open. Rounding or a half-step offset, one redundant step, a majority of five on the last two bits, V_eq units held at vss during the null, V_eq of 40 mV or more, and the jitter in the model.
     - The replica bench from a supply ramp, and the model.
   * - 43
     - About 5 fF of parasitics on a bridged sub-array leave holes of about 1.2 mV at each carry of the main array.
     - moderate
     - Open. A sub-array whose full scale is about 25% above one main unit, and a search on the real weights.
     - The replica bench's remaining offset.
   * - 44
     - Gates reset while ``clk_ra`` is low cut a null fire during stage 1 in half, leaving only acquisition (40 ns at 5 MS/s, 20 ns at 10 MS/s). Conversions made during the null end on the bounded stop and are wrong by up to about 15 LSB. The null must wait for ``ra_bias``, whose master cannot mirror into 1 um tails.
     - serious
     - Open. The null's own one-shot drives its resets, with a bias-good start and one redundant step; ``adc_startup`` starts from an unknown null register and counts bounded-stop codes as failures; ``ra_bias`` gets an L = 1 um master.
     - ``adc_startup`` and the replica bench from a supply ramp.
   * - 45
     - Divider and trim segments load only the replica, about 6% of its output, worth +8 to +19% of gain over the corners, and a load that moves with the code is a capacitive imbalance of the kind that spreads as 1/(gm/ID).
     - serious
     - Open. Equal series loads on both replica outputs at every code, the same fraction on the latch or counted in the quarter load, and a null after the trim.
     - ``ra_gain`` at every corner.
   * - 46
     - The stage-2 DAC unit is 4.45 fF, so a quarter load of 2 fF MIMs does not copy its ratio of fringe to area; the plan's count of about 60 MIMs is about 220; the common-mode detector's midpoint has no reset level.
     - minor
     - Open. The replica's load is built of the DAC's own unit, about 32 a side, the cost recounted, and every floating node given a reset.
     - The drawn core's checks.
