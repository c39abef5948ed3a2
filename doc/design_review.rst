Design review
=============

The plan of Malrit was reviewed before design work by reviewers who had only the
specification and the plan, and a second set of cases was found later by reading the plan
again. Each finding below is a failing case worked through the plan, the fix that the design
carries, and the test or run that covers it. A test marked *pending* does not exist yet and
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Three equal samples of counter bit 1 at 200 MHz span 10 ns, while bit 1 changes only
       every 12 to 13 ns at the slow end, so RUN ended inside live conversions.
     - high
     - RUN ends after five equal samples (20 ns), counted only inside RUN. The loop is held
       to at most 6.5 ns.
     - ``logic`` bench, bit 1 changing every 11, 12 and 13 ns at several clock phases
       (exists). Row ``loop_slow_end`` on ``ring.loop_ns`` (exists, missed at ss 85 C).
       ``convert`` and ``rate`` at ss_cold (exist).
   * - R2
     - A counter clocked on the rising edge of bit 0 holds ceil(N/2), so odd pass counts
       read two high.
     - high
     - The counter advances when bit 0 falls (it is clocked from the TSPC's inverted
       output).
     - ``logic`` bench, code against pass count for 1 to 8 passes (exists).
       ``convert.error_lsb`` at tt (exists).
   * - R3
     - A reset-dominant latch set again when start outlasted stop, so NAND A stayed forced
       high and the code came out near 1.
     - high
     - The pulse latch captures edges. Start sets ``fired``, stop sets ``stopped``, and
       neither falls until disarm.
     - ``sequence`` bench at tt, start held 1.5 ns with stop 0.3 ns and the reverse, row
       ``held_edges`` (exists).
   * - R4
     - DONE went straight to CLEAR, so one clock edge closed the output latch and reset
       bit 0, and an odd count could read one low.
     - medium
     - The TSPC and counter reset one clock after the latch closes (LATCH, DONE, then
       CLEAR).
     - ``logic`` bench sequence checks (exists). Row ``odd_count`` on every ``convert``
       conversion that ends on an odd count, at every corner (exists).
   * - R5
     - After CLEAR the TSPC's nodes hold on charge and drift at ff_hot, so a start long
       after ready began from an undefined bit 0.
     - high
     - The TSPC and counter are held in reset through ARMED (their reset is ``fired``)
       and released by the start edge. The tap is eight stages after NAND A.
     - Worked by reading the TSPC netlist. In ARMED its reset holds node t high through a
       PMOS, and the tap rests low, so the input and precharge stages conduct and every
       node is driven. No node is left on charge, so no wait can lose one. The earlier
       ``hold`` bench could not fail for that reason and was removed (F5).
   * - R6
     - Mismatch of 62 inverters adds a random shrink of the same order as the designed
       one, so some dies stretch instead of shrink.
     - high
     - The mismatch spread is printed by the 12-seed ring run. Device sizing for sigma of r
       at most r/3, and the row that every seed shrinks, belong to the corners work.
     - ``ring`` 12-seed run, stretch row ``resolution_sigma`` (exists). Row that every
       seed shrinks and a convert run on the worst seed (pending).
   * - R7
     - About 40 flip-flops on the free-running clock drew about twice the control's power
       share.
     - medium
     - One bit is synchronised, the sampling flip-flops are clock-gated outside RUN, and
       ten flip-flops stand on the free-running clock.
     - ``power.power_mw`` at tt with the logic share printed beside it (exists).
   * - R8
     - The header could not meet drop, leakage and wake-up together with inverter-size
       clamps.
     - medium
     - The header is sized at the ss_cold RUN current with a 0.18 um channel, whose
       ff_hot off current was computed first. The clamps use minimum devices.
     - ``leak`` at ff_hot, the lowest gated rail printed by ``power``, ``wake`` at every
       corner (exist).
   * - R9
     - Five conversions with about 2,400 transistor instances took 34 to 69 minutes.
     - medium
     - ``convert``, ``sequence``, ``rate`` and the macro run of ``power`` co-simulate the
       synthesised logic in Icarus through ``d_cosim``, with a kit buffer at every boundary
       and 20 ps bridge delays. ``power`` adds a run of the logic alone on kit transistors.
       The decks of a bench run in parallel, one ngspice thread each.
     - CPU time of every run in the bench table of the README (exists).
   * - R10
     - The shrink follows the rise-fall difference, and centred at 12 ps it fell to 5 ps at
       ff, -40 C.
     - medium
     - The ratios of the plan were not reproduced on the kit. With the present sizes the
       ring bench gives 6.6 ps at ff, -40 C and 23.7 ps at ss, 85 C, against 9.9 and 13.9 ps
       at the two temperature ends of tt, a spread wider than the window of 7 to 21 ps. The
       centring and the inverter ratio are part of the corners work.
     - ``resolution`` row at both temperature ends of every corner, ``supply`` at tt
       (exist, missed outside tt).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A stop that arrives while the macro is armed and idle sets ``stopped``, so the next
       good start injects nothing and reads code 0 with ``valid`` high.
     - high
     - ``stopped`` can be set only while ``fired`` is set, by a stop that has been seen low
       since the last disarm.
     - ``sequence`` bench at tt, a start without a stop, a stop 100 ns later, then a
       0.9 ns conversion, rows ``late_stop`` and ``late_stop_flags`` (exist).
   * - S2
     - Start and stop still high at re-arming set the level-sensitive latch again at
       once, so ``valid`` drops and code 0 replaces the good code.
     - high
     - Each set input of the pulse latch is enabled only after that input has been seen
       low since the last disarm.
     - ``sequence`` bench at tt, inputs held high for 500 ns, rows ``held_inputs`` and
       ``held_inputs_restarts`` (exist).
   * - S3
     - With the loop near 2.5 ns, bit 1 changes in step with the 5 ns samples, so a skew of
       a few tens of picoseconds gives five equal samples while the pulse still circulates.
     - medium
     - The loop is held to at least 2.6 ns at ff, 1.32 V and both temperature ends. The
       slow end stays at 6.5 ns, which the present ring reaches at 6.6 ns.
     - Row ``loop_fast_end`` on ``ring.loop_ns`` (exists).
   * - S4
     - A 2 ns input at a 2.4 ns loop leaves a 0.4 ns gap, and a lost pulse reads as a fast,
       low-power conversion in ``rate`` and ``power``.
     - medium
     - Every corner converts a 2 ns input, and ``rate`` and ``power`` check their codes
       against their own two-point calibration.
     - Rows ``full_scale_code``, ``rate_code`` and ``power_code`` (exist).

Review of the first cut and of the trim
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Mismatch gave a random shrink of about 12.5 ps rms against about 11 ps, and one of 12
       seeds stretched the pulse.
     - high
     - The ring devices are twice as wide, and each die is trimmed. Every seed finds its own
       code. The drawn core's seeds spread 13.25, 22.5 and 8.65 ps at tt, ss_cold and ff_hot,
       and the trim loads at 0.34 µm cover 3.5 sigma of them at every corner (rows
       ``trim_range_*``).
     - Row ``seed_window`` on the 12 seeds of ``ring`` after their search (exists). The
       worst-seed conversion through the whole macro is *pending*.
   * - F2
     - No inverter ratio met the corner spread and the supply row together.
     - high
     - The trim absorbs the corner spread. The NANDs are as wide as their neighbours, and the
       shrink comes from loads only: the trim units and four fixed units, each a load that forms a
       channel paired with one that never does, so that their overlap cancels and the shrink moves
       little with the supply (4.3% at tt on the drawn core before the TSPC's clock buffer, 11.9%
       after it, in the CI run of commit 8fbbdf7).
     - Row ``resolution`` at every corner and both temperature ends after the search, row
       ``supply_sensitivity`` at the held code (exist).
   * - F3
     - The inverter's sizing reason did not hold.
     - medium
     - ``ring_inv`` states the reasons that the ring and supply benches show.
     - Reading the cell against the ring bench.
   * - F4
     - The logic run of power assumed its pass count.
     - low
     - The logic run takes the pass count and the loop delay from the same bench's macro
       conversion (bit 0's rises), and both runs are judged from the start to the re-arm.
     - Row ``average_power`` (exists).
   * - F5
     - The hold bench judged static nodes only.
     - low
     - The bench and its row ``armed_hold`` were removed. Every TSPC node is driven in
       ARMED (R5), so no charge loss exists for a bench to catch.
     - Reading of cells/tspc_tff.spice and the ring's rest state (R5).
   * - T1
     - Six bits could not give range and step together.
     - high
     - Eight bits, binary in bits 0 to 3 and a thermometer of 15 units in bits 4 to 7.
     - Rows ``trim_range_low_*``, ``trim_range_high_*`` (one each a corner) and ``trim_step``, and the loop rows at
       codes 0 and 255 (exist). The largest carry step is *pending*.
   * - T2
     - A full search at every point broke the CPU budget.
     - high
     - The ring bench runs r at codes 0 and 255, the code for 14 ps by interpolation, and
       that code. The whole-macro benches take their code from the same search on the core.
     - The CPU that CI prints. The budget is *pending*.
   * - T3
     - A stretching die defeated a search on solved r.
     - high
     - ``search_trim`` decides each step from codes and flags.
     - ``tests/test_trim_search.py`` (exists).
   * - T4
     - A held code drifted out of the window at ff.
     - medium
     - ``needs_search`` flags a resolution outside 9 to 19 ps.
     - Guard-band tests (exist). Rows ``held_code_low_supply``, ``held_code_high_supply``,
       ``held_code_cold`` and ``held_code_hot`` at tt (exist).
   * - T5
     - A trim change could reach a circulating pulse.
     - medium
     - The control loads ``trim`` only in OFF and CLEAR1 and clears the ring for two more
       clocks (10 ns, longer than the slowest loop) before it arms.
     - The logic bench's latch checks, and row ``trim_change`` at tt, a write during a
       conversion (exist).

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Both NANDs were as wide as their neighbours, and four fixed load units set about 11
       of the 14 ps, so the NANDs' width ratio no longer set the shrink.
     - high
     - The fixed units are gone. NAND A is 3.3 and NAND B 2.0 times as wide as their
       neighbours. The inverter ratio and the split of beta were tried first, and a B wider
       than its neighbours, whose stretch falls with the supply faster than A's shrink, met the
       supply row (design failures, "Shrink carried by fixed loads").
     - ``make nand-share`` (doc/nand_share.rst), ring decks at code 128 as designed and with
       both NANDs at beta 1. Rows ``resolution`` and ``supply_sensitivity`` and the trim rows
       on the redrawn core (exist).
   * - D3
     - The TSPC's floating stack nodes shared charge onto its stored node at the clock edge,
       so it dropped passes at ss_cold by a number that depended on what came before.
     - high
     - A first counter stage whose clocked device sits next to the stored node, with the
       nodes below it discharged while the clock is low and a weak keeper on the stored node.
       The first conversion starts one clock after ``ready``, as a host would start it.
     - Rows ``pass_count`` (the code against the rises of the buffered tap in every
       conversion) and ``repeat_code`` (Tref first after enable and at the end of a chain), at
       every corner (exist), and ``make start-phases`` (0.9 ns at four phases of the clock at
       ss_cold, codes 29 at every phase, doc/start_phases.rst).
   * - D4
     - The untrimmed spread of the seeds is interpolated between codes 0 and 255, but was
       stated as if simulated.
     - low
     - The ring bench prints it as ``untrimmed_interpolated_ps``, and the README says so.
     - Reading of the ring bench's output.
   * - D5
     - The 20 ps step lost 2 codes in a chained conversion at ss_cold, and it had been
       checked against a 5 ps step at tt only.
     - medium
     - No change was needed on the redrawn core. Chains of two 0.6 ns conversions read the same
       codes at the 20 ps step as at a 5 ps step at ss_cold (9, 9) and ff_hot (22, 22), and a
       0.9 ns conversion at tt read 39 at both, at 1.8 to 3 times the CPU for 5 ps.
     - The comparison in doc/bench_costs.rst. A longer chain at ss_cold, nearer the 41
       codes of the failing case, was not run.
   * - E2
     - A stop after the pulse had filled the loop but before DONE left the ring in its other
       static state with ``stopped`` high, and the code read about 1 with ``over`` low.
     - high
     - The core brings out the buffered level of ring node n42 (``ring_level``, low at rest,
       with a dummy tap on n41), and the control sets ``over`` at DONE when it is high.
     - Row ``late_stop_over`` (``late`` bench, stops 8 and 20 ns after the start and a plain
       conversion, every corner) and the logic bench's late-stop and stretching-die cases
       (exist).
