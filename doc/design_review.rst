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
     - ``ring`` 12-seed run, stretch row ``resolution_sigma`` and row ``seed_window``
       (exist). ``make search`` converts 0.7, 0.9 and 1.1 ns through the whole macro on the
       seed farthest from 14 ps after the product's own search, within 0.83 LSB
       (doc/search_record.rst).
       The ``model`` bench gives sigma of r from each stage's delays, its devices' gm/I and
       the kit's mismatch coefficients: 11.5, 21.3 and 7.7 ps at tt, ss_cold and ff_hot at
       code 128 (CI run of commit 79fc79a), against 15.90, 26.94 and 11.89 ps from
       the 12 seeds of ``make seeds``. The model leaves out the trim loads' own mismatch.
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
     - Row ``seed_window`` on the 12 seeds of ``ring`` after their search (exists). ``make
       search``, the product's search and three conversions through the whole macro on the
       worst seed (code 175, errors -0.17, -0.50 and -0.83 LSB, doc/search_record.rst).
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
       Every chained conversion starts 0.1 ns after ``ready``, as a host that polls ``ready``
       would start it.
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
   * - D2
     - ``ready`` was a state bit that rose with ``arm``, 62 to 112 ps after it at the pin,
       while the pulse latch's enables and the ring's clear were still settling. A start
       44 ps after ``ready`` read 2 codes low at ss_cold, so every chained start waited 5 ns.
     - low
     - A state ARMING holds ``ready`` low for one clock after ``arm`` rises. The wake-up grows
       by one clock.
     - The logic bench checks that ``ready`` rises one clock after ``arm`` in every arming.
       Every chained conversion of ``convert``, ``late``, ``rate`` and ``sequence`` starts
       0.1 ns after ``ready``, and the rate is measured from such a start. At ss_cold, chains
       started 0.1 ns and 5 ns after ``ready`` read the same codes, 9, 15, 28, 42, 49 and 9
       (``convert`` on the tree of commit 33716bb, one run each). Row ``wake_up`` (exists).
   * - E1
     - The trim word was loaded only in OFF and CLEAR1, so a write while armed took effect one
       conversion late, and the search's convert(code) paired a Tref code at the old trim code
       with a 2Tref code at the new one.
     - high
     - The pins are compared with the held word while armed. A difference, seen through a
       2-stage synchroniser, drops ``ready`` and runs the clear again (RELOAD1 and RELOAD2,
       then CLEAR). The latch stays armed in RELOAD, so a start that raced the write is
       converted at the old code instead of being lost.
     - Row ``trim_armed_write`` (``sequence`` at tt: 128 written 20 ns after ``ready`` over a
       held 255, then 0.6 ns read 19, as did the next conversion at 128; a load one
       conversion late would have converted at 255, where 0.5 ns reads 3). The logic bench's writes while armed and idle at four clock phases and its
       starts that race a write. ``make search``, the product's search on whole-macro
       conversions (doc/search_record.rst).
   * - E3
     - A part keeps its code while its calibrated r stays inside the guard band, and at the
       band's old low edge of 9 ps a 2 ns input takes about 170 passes of 5.7 ns at ss_cold,
       about 1 us with the states.
     - medium
     - The band's low edge rises to 11 ps. The rate deck converts at the code where the r
       solved from its own references is at most 11 ps. Because the macro's references give
       1.0 to 1.6 ps more than the ring bench at ss_cold, it converts the references once at
       the ring's code for 11 ps and moves the code by that difference.
     - Rows ``conversion_rate`` and ``rate_band_edge`` at ss_cold, and the guard-band tests of
       ``tests/test_trim_search.py`` at 10.9 and 11.1 ps.
   * - E4
     - The stop enable waited for ``fired`` and two more gates, so a stop within about
       0.2 ns of the start (0.3 ns at ss_cold) was lost and the conversion read as one whose
       stop never came.
     - medium
     - The stop enable is set by ``arm`` with stop low, as the start enable is, and
       ``stopped`` is set by stop, the stop enable and ``fired`` together, so a stop that
       rises before ``fired`` ends the pulse as soon as ``fired`` rises.
     - Rows ``short_interval_code`` and ``short_interval_over`` (``late`` bench, 0.05, 0.15
       and 0.3 ns against the line of a 0.6 and a 1.2 ns reference, every corner). The pulse
       latch's block testbench fails on a lost stop (``make blocks``, ``make crossings``).
       The logic bench's stops before ``fired`` rises.
   * - E5
     - The pins were sampled once, on the edge that ends CLEAR1, so a write that straddled it
       (127 to 128) could load a mixed word such as 0 for one conversion.
     - low
     - The pins are sampled on two clock edges, and the word is loaded only if both samples
       agree. A word that is not loaded stays different from the held one and is loaded by
       the armed comparison of E1.
     - The logic bench writes 127 to 128 and back in two parts, 20 ps before, at and 20 ps
       after a sampling edge, in DONE and in a reload, and checks after every clock that
       ``sel`` holds only a word that stood on the pins at two edges in a row. A copy of the
       logic that loads from one sample failed it twice (run by hand, not a planted fault).

Review of the redrawn core
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The ring deck took its code from one straight line through codes 0 and 255, but r is
       not straight in the code, so the twelve seeds landed at 12.50 to 16.03 ps, sigma over
       mean 7.2%.
     - medium
     - A second step on the line through the first code and the end code across 14 ps from
       it, keeping the nearer of the two simulated codes. The seeds land at 13.35 to 14.73 ps,
       sigma over mean 2.75%, within 0.98 mean trim steps, and the corners within 0.52.
     - Rows ``trim_landing`` (every corner at -40 and 85 C) and ``trim_landing_seeds`` (12
       seeds at tt), and the stretch row ``resolution_sigma``.
   * - G2
     - The clean-clone run took 322 CPU-minutes and 57 minutes on 8 cores, and the protocol
       cases, the model and the flow were still to come.
     - high
     - New cases ride on short decks (the short intervals on ``late``, the armed write on the
       trim change deck of ``sequence``), and the full-scale input of ``convert`` at ff_hot,
       whose chain set that bench's wall time, runs in a deck of its own. The model simulates
       single stages in short decks, about 2.5 CPU-minutes a corner, and its fault reruns
       that bench alone.
     - The CI time of each landing: the clean-clone run of commit 3d1cb9d took 45 minutes
       on 8 cores and 235 CPU-minutes, and that of commit 79fc79a, with the model bench and
       its fault, 36 minutes and 197 CPU-minutes, and that of commit 97ccd12, with the buffered
       pulse latch, 43 minutes and 236 CPU-minutes. The plan's 150 CPU-minutes stays pending as
       ``cpu_budget``.
   * - G3
     - One buffer stood for 53 fF of counter resets on ``fired``, so pulses started late and
       ``single_shot`` failed.
     - high
     - The latch nodes drive only the pulse, and buffers drive ``fired`` and ``stopped``.
     - ``convert`` with the control's input pins on every net.
