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
     - ``ra_bias`` is always on. A rising clock edge ends any conversion and still raises ``drdy``.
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
