Bench costs
===========

The whole-macro benches (convert, sequence, rate and power) simulate the macro on transistors with the logic co-simulated in Icarus and a 20 ps step bound. A whole ``signoff run`` must stay within 150 CPU-minutes of simulation, summed over the rusage of every ngspice run, so that CI ends within 120 minutes on a 2-core machine. This page gives what each bench costs and how its cost was cut without changing what its rows prove.

Where the time goes
-------------------

The cost of a conversion grows with its pass count. At tt the convert decks cost about 2.5 CPU-s a pass and about 40 CPU-s a deck besides, and at ss_cold about 4.8 CPU-s a pass and 75 CPU-s a deck. Idle time is not free. A deck with en rising and no start cost 27 CPU-s for 80 ns and 71 CPU-s for 160 ns at tt, and the 464 ns between the two conversions of the old rate deck cost about 380 CPU-s at ss_cold. The transient step is not a lever, because a coarser step moved the code and was not faster.

How the benches keep their cost down
------------------------------------

You should follow these rules when you add a case to a whole-macro bench:

- A case that proves only a logic sequence uses a 0.5 ns input. Its code is compared with a plain conversion of the same input, so the interval itself does not matter.
- Every run ends by a count or level condition once its last figure is known. A case that reads one conversion stops when ``valid`` is high. A case that reads more stops at the last rise of ``valid``, which XSPICE flip-flops count (``counters`` in ``benches/macro.py``).
- A second conversion that must follow the first as closely as the macro allows is started from the rises of ``ready``, not at a fixed time (``Case.follow`` and ``Case.follow_delay``).
- A figure that one conversion already gives needs no deck of its own. The odd-count figure of convert is taken from the conversions that end on an odd count, and the bench runs its odd-count input only if none does. If that input then gives an even code, the bench fails.
- Every bench prints ``cpu_minutes`` over all of its ngspice runs, including its trim search and the logic run of power.

Changes and comparisons
-----------------------

Each change was compared with the old deck at the corner where the bench runs in CI, on the ring of the first cut, before the ring was resized and trimmed. A change was adopted only where its codes, and the figures derived from them, agree with the old deck's within 0.5 LSB. CPU is the sum of rusage over the bench's decks, in CPU-seconds. Codes are listed in deck order.

========  =======  ====================================================  ======  =====  ==============================  ==============================  ========
Bench     Corner   Change                                                Before  After  Codes before                    Codes after                     Adopted
========  =======  ====================================================  ======  =====  ==============================  ==============================  ========
convert   tt       odd-count figure from the conversions, extra deck     1535    1535   31 40 58 76 85 158, odd 67      31 40 58 76 85 158, odd 67      yes
                   only if none ends on an odd count
sequence  tt       0.5 ns input for 0.9 ns, late stop case 90 ns         973     542    58 58 58, 1 and 58, 58          22 22 22, 1 and 22, 22          yes
                   shorter and ended at its second valid, inputs held
                   250 ns for 500 ns
rate      ss_cold  second start 44 ps after ready, not at the next       1620    1217   16 46, 85 85                    16 46, 85 83                    no
                   1 us slot
rate      ss_cold  second start one clock (5 ns) after ready             1620    1277   16 46, 85 85                    16 46, 85 85                    yes
rate      ss_cold  second start 20 ns after ready                        1620    1351   16 46, 85 85                    16 46, 85 85                    no
power     tt       run ends at the end of the period, no second start    1497    1549   158, 31 85                      158, 31 85                      yes
hold      ff_hot   0.5 ns input for 0.9 ns, read at a bound from the     258     146    64 64                           26 26                           yes
                   slowest loop for 600 ns
========  =======  ====================================================  ======  =====  ==============================  ==============================  ========

Every figure that the rows judge came out the same before and after an adopted change:

- convert at tt gave ``error_lsb`` 0, ``full_scale_error_lsb`` 1, ``odd_count_error_lsb`` 0 and ``min_code_step`` 9. None of the conversions at tt ends on an odd count, so the odd-count input still runs there and nothing is saved at that corner.
- sequence at tt gave 0 for every code error, flag error and false start.
- rate at ss_cold gave 1.864 MS/s and ``code_error_lsb`` 1 with the second start 5 ns after ready.
- power at tt gave 0.3022 mW, of which 0.1211 mW logic, and ``code_error_lsb`` 1. The 5 ns that the change saves are within the spread of the CPU times on the shared machine.
- hold at ff_hot gave ``hold_code_error`` 0.

A start 44 ps after ``ready`` rose gave 83 for the second full-scale conversion at ss_cold, 2 codes below the first, and a ``code_error_lsb`` of 3, which fails the ``rate_code`` row. A start 5 ns or 20 ns after ``ready`` gave 85. Note that ``ready`` therefore rises before the macro can convert a full-scale input at full accuracy at ss_cold. The rate bench waits one clock, and the rate figure is still taken at the rise of ``ready``.

Second round, on the drawn core
-------------------------------

The trim latch, the trim search in every whole-macro bench and the extracted core each raised
the cost of a pass, so the benches were cut again. Each change below was compared at tt on the
drawn core with the trim code of its own search (134), except where the table says otherwise.

=========  =======  ====================================================  ======  =====  ==================  ==================  ========
Bench      Corner   Change                                                Before  After  Codes before        Codes after         Adopted
=========  =======  ====================================================  ======  =====  ==================  ==================  ========
convert    tt       the five inputs as two chains (0.6, 0.7, 0.9 and      1496    1326   22 29 43 57 65      23 29 43 57 65      yes
                    1.1, 1.2), each start one clock after ready, and
                    the first start 40 ns after enable instead of 80
convert    tt       first start 40 ns after enable instead of 80          195     about  22                  23                  no
                                                                                  150
power      tt       logic run at a 100 ps step bound instead of 50 ps     549     425    charge -70.906 fC   charge -70.877 fC   yes
whole      tt       KLU instead of Sparse 1.3 once the trim selects       698     162    same code           same code           yes
macro               are driven by the logic
core       tt       fingers of each extracted device merged into one      280     156    not compared        not compared        yes
                    device with ng fingers (0.6 ns conversion)
=========  =======  ====================================================  ======  =====  ==================  ==================  ========

The chained conversions after the first of each chain gave the codes of separate decks. The
first conversion of a chain gave 23 with its start 40 ns after enable and 22 with its start at
80 ns, one code apart, so the start stays at 80 ns and only the chaining was adopted.

The other changes of this round move figures from one bench to another or change what a run
measures, so their codes were not compared with an older deck:

- The full-scale input runs in convert at ff_hot only. At tt the power run converts full scale
  against its own references (row ``power_code``), and at ss_cold the rate run does (row
  ``rate_code``).
- The rate run is one chain: a full-scale conversion, then Tref and 2Tref, each one clock after
  ready. It replaces the back-to-back pair and two reference decks. At ss_cold on the schematic
  core it gave 93, 18 and 50, an error of 0.33 LSB and 1.81 MS/s, in 18.2 CPU-minutes against 35.
- The power run ends 25 ns after the re-arm. The macro idles armed from there to the next start,
  and that state repeats every clock, so the current of four armed clocks stands for the rest of
  the 1 us period. The logic run takes its pass count and loop delay from the macro run.
- The sequence cases run at trim code 200, where a 0.5 ns input counts about ten passes, and the
  trim write case goes from 200 to 255.
- The hold bench was removed, because no node that it watched could lose charge.
- The convert, rate and power runs each spend one to three CPU-minutes on the trim search of the
  core, because each of them converts at the code that the search finds.

The merged netlist is not the same model of the core as Magic's. On the same layout at tt it
gave a loop delay about 3% shorter and a shrink about 1 ps lower, because the kit's model loads
a node less with one device of four fingers than with four separate devices of the same total
size and diffusion (6% of a stage delay in a single-stage check).

Cost in CI
----------

The ``.ci/run`` of commit 686c17a on a fresh clone, on 8 cores loaded to about 12 runs, took
220 CPU-minutes for both sign-off runs, as the shell's ``times`` printed it (268 before this
round). The benches' own ``cpu_minutes`` of that run, on the drawn core:

==========  =======  =======  ===================================================
Bench       Corner   CPU-min  Decks
==========  =======  =======  ===================================================
convert     tt       28       trim search, two chains
convert     ss_cold  23.9     trim search, two chains
convert     ff_hot   42.8     trim search, two chains, the second with 2 ns
rate        ss_cold  20.8     trim search, one chain of three conversions
power       tt       36.7     trim search, the period, two references, the logic
sequence    tt       20.2     seven decks at code 200
held        tt       3.05     trim search, two temperatures
==========  =======  =======  ===================================================

The ring, supply, wake and leak decks and the core's own run make up the rest. The
rusage of a loaded machine runs about 25% above that of an idle one for the same deck (a
0.6 ns reference took 156 CPU-s alone and 194 CPU-s in CI), so on a 2-core machine the run is
expected to take somewhat less than the 110 minutes that 220 CPU-minutes give.

How the runs were made
----------------------

Every run in the tables was made outside CI with ``signoff sim signoff/malrit.toml BENCH --corner CORNER --samples 0`` on the schematic with estimated wire loads, from two copies of commit ccb1e43 that differed only in the bench files. The rate variants with a delay were run as the back-to-back deck alone, written by the new ``benches/rate.py`` and identical to its deck, and their references are those of the run with the 44 ps start. The convert decks of the new bench are identical to the old ones, so its figures at tt were taken from the logs of the old run. Every run used one ngspice thread, with at most four runs at once on a machine shared with other work, so CPU times can differ by about 5% between equal decks.

The following was not compared:

- convert at ss_cold and ff_hot, so it is not known whether a conversion ends on an odd count there
- the mismatch seeds, the extracted core and the supply ends
- hold, sequence, rate and power at any corner other than their CI corner
- an earlier first start in every deck (80 ns now, while ``ready`` rises about 27 ns after time zero), which would save about 15 CPU-s a deck at tt
- shorter references for rate and power, because the ``rate_code`` and ``power_code`` rows judge the codes against the line of the 0.6 and 1.2 ns references, and a shorter base would magnify the quantisation of the reference codes at 2 ns beyond the 1.5 LSB limit

Third round, on the redrawn core
--------------------------------

The core was redrawn with the trim loads at 0.34 µm and four fixed units (see the design
failures), which changed every code, so each change below was compared at tt on the redrawn
core with the trim code of its own search (132).

=========  =======  ====================================================  ======  =====  ==================  ==================  ========
Bench      Corner   Change                                                Before  After  Codes before        Codes after         Adopted
=========  =======  ====================================================  ======  =====  ==================  ==================  ========
convert    tt       trim pins to the bridge without buffers, the 19       1326    1152   21 29 43 57 65      21 29 43 57 65      yes
                    selects from a rail-following source behind 3 kohm
                    instead of buf_1 cells (108 of 708 devices)
power      tt       logic run at a 200 ps step bound instead of 100 ps    624     413    charge -68.405 fC   charge -68.104 fC   yes
=========  =======  ====================================================  ======  =====  ==================  ==================  ========

The convert figures of the first change are the benches' own ``cpu_minutes`` (22.1 and 19.2),
both run at once on the same machine. The logic runs of the second are the power deck of the
CI run of commit 686c17a, at its own step and at 200 ps; the idle current moved from 37.62 to
37.84 µA, and the logic's share of the average power is about a quarter, so the power figure
moves by about 0.1%. Their CPU times were taken under different loads.

The rail-following source of the selects made the operating point of the whole macro fail at
ss_cold, -40 C, which the rate run showed, while buffers gave it. The selects, and the nine
upper code bits as well, now come through two switches of 1.5 kohm each, to the gated rail and
to ground, and the operating point at ss_cold converges. With this form, and with 36 more
devices gone, convert at tt gave the same five codes, 21 29 43 57 65, in 15.6 CPU-minutes, on a
machine less loaded than in the first comparison.

The ring bench's second and third runs stop at 13 ns plus eight loops of its first run, which
ends the eighth fall with a margin of at least half a loop, instead of at 70 ns. It measures
the same edges: r at codes 0 and 255 at tt, -40 C came out -76.88 and 95.26 ps with the early
stop and with a 70 ns run of the same core.

On the redrawn core the trim shrinks more at code 200, and a 0.5 ns input of the sequence cases
counts 5 passes there and 3 at code 255, against about ten on the first drawn core; each case
still compares its code with a plain conversion of the same input at the same code.

Cost in CI after the third round
--------------------------------

The ``.ci/run`` of commit b34b792 on a fresh clone (8 cores, 25 minutes) took 135.4 CPU-minutes
for both sign-off runs, by the shell's ``times``. The clock buffer of the TSPC (see the design
failures) then made every conversion count and simulate about 28 more passes, and the run of
commit 8fbbdf7 (31 minutes) took 159.8 CPU-minutes. The benches' own ``cpu_minutes`` of the two
runs:

==========  =======  =======  =======
Bench       Corner   b34b792  8fbbdf7
==========  =======  =======  =======
convert     tt       16.1     17.9
convert     ss_cold  14       23.5
convert     ff_hot   24.2     30.6
rate        ss_cold  13.4     18.8
power       tt       22.1     23.9
sequence    tt       10.3     10.4
held        tt       1.67     1.7
==========  =======  =======  =======

Transient step
--------------

The whole-macro decks bound the step at 20 ps (``tran 20p T 0 20p``). On an earlier drawn core a
chain of two 0.6 ns conversions at ss_cold read 41 and 37 at this step and 41 and 39 at 5 ps.
Half of that difference came from the first counter stage, which has since been replaced, so the
step was compared with 5 ps again on the current core.

Each run below is one deck written by ``chain`` and ``deck`` in ``benches/macro.py``, with the
pass counter of the buffered tap as the convert bench uses it. In the 0.6 ns chain the first
conversion starts one clock after the first ``ready`` and the second one clock after the next.
The tt run converts 0.9 ns once, one clock after the first ``ready``. Each deck runs at the code
of the bench's own trim search on the core (120 at ss_cold, 123 at ff_hot, 128 at tt). The 5 ps
decks differ from the 20 ps decks only in their ``tran`` line (``tran 5p T 0 5p``).

=======  =======  =====  ======  =========  ======  ==========
Corner   Input    Step   Codes   Tap rises  CPU-s   Timepoints
=======  =======  =====  ======  =========  ======  ==========
ss_cold  0.6 ns   20 ps  9 9     9 9        265     13016
         chained
ss_cold  0.6 ns   5 ps   9 9     10 10      790     48170
         chained
ff_hot   0.6 ns   20 ps  22 22   22 22      451     23292
         chained
ff_hot   0.6 ns   5 ps   22 22   22 22      944     59679
         chained
tt       0.9 ns   20 ps  39      39         388     16910
tt       0.9 ns   5 ps   39      39         686     49392
=======  =======  =====  ======  =========  ======  ==========

The 20 ps step gives exactly the codes of the 5 ps step at both corners, first and chained, and
at tt, so the decks keep it and no other step control was tried. A 5 ps step costs 1.8 to 3.0
times the CPU. At ss_cold the 5 ps runs count one more rise at the buffered tap than the 20 ps
runs, 10 against 9, with the same code. The last pass of a conversion is never counted, and
it reached the tap at 5 ps but died in the ring at 20 ps, so ``pass_count_error`` is 1 or 0 and
stays within its row either way.

Note that the current core converts 0.6 ns into 9 codes at ss_cold, against 41 on the core where
the step lost 2 codes, so a chain of 0.6 ns accumulates far fewer passes in which the step can
err. A chain of longer inputs (1.2 ns gives 47 codes at ss_cold) was not compared. For
reference, the convert bench at ss_cold took 23.8 CPU-minutes at the 20 ps step (106 CPU-s for
the trim search, 469 and 852 CPU-s for its two chains).

The decks were written at commit a7e7b4f from the extracted core of ``make extract`` and run by
hand with the kit's ``.spiceinit`` beside each deck, one ngspice thread a run and at most two
runs at once. The CPU times are rusage on a machine shared with up to ten other ngspice runs,
so they can differ by more than the 5% seen on a quieter machine.

Cost in CI on the redrawn core
------------------------------

The ``.ci/run`` of commit 9c3851b on a fresh clone (8 cores, 65 minutes) took 320 CPU-minutes
for both sign-off runs, by the shell's ``times``. The benches' own ``cpu_minutes`` of that run:

==========  =======  =======  =====================================================
Bench       Corner   CPU-min  Decks
==========  =======  =======  =====================================================
convert     tt       39.1     trim search, two chains, with the chained Tref
convert     ss_cold  31       trim search, two chains, with the chained Tref
convert     ff_hot   58.8     trim search, two chains, the second with 2 ns
power       tt       45.5     trim search, the period, two references, the logic
rate        ss_cold  27.4     trim search, one chain of three conversions
sequence    tt       20.1     seven decks at code 200
late        every    12.9     one chain a corner, 4.05 to 4.81 each
held        tt       4.94     trim search, two temperatures
==========  =======  =======  =====================================================

The run of commit 465bb20, with the level tap widened and the ring decks' operating point
guessed, took 302 CPU-minutes by the same measure (convert 43.1, 29.6 and 58 at tt, ss_cold
and ff_hot, power 44.1, rate 26.8, sequence 18.9, late 13.1 and held 3.43).

The run of commit 417c522, with ``ring_level`` taken out at the core's top edge and the power
bench's logic deck on Gear integration, took 322 CPU-minutes (convert 46.8, 32.4 and 58.1 at tt,
ss_cold and ff_hot, power 46.8, rate 27.4, sequence 21.3, late 14.2 and held 3.93). Its logic
deck took 739 CPU-s against about 530 on trapezoidal integration. The deck benches, which print
no CPU of their own, gave these sums of ngspice's analysis time, which is wall time on the
loaded machine: ring 15.0 minutes over 18 runs (six corners and temperatures and 12 seeds), wake
11.6 over 3, supply 2.1, leak 0.3, and the core's ring 2.6 over 6.

The other 80 CPU-minutes of the run of commit 9c3851b are the ring decks of both configurations (18 in the macro's run and
6 in the core's), the supply, wake and leak decks, the logic bench and the planted faults. The
conversions cost more than on the core before the redraw, because the new first counter stage
and the level tap add devices, every chain now starts one clock after ``ready``, and each
convert run converts Tref once more at the end of its second chain.

Where a step of a whole-macro deck goes
---------------------------------------

The first 200 ns of the convert bench's first chain at tt (wake-up and the 0.6 ns conversion,
code 18) were run alone from the deck of that CI run, with ``rusage all``. The macro has 590
MOSFETs (304 in the core, 168 in the output latch, 56 in the pulse latch, 44 in the boundary
buffers and 18 in the header). Of the analysis time, 89% is spent loading the matrix, and a
profile with ``perf`` puts 75% of all CPU time in the kit's compiled PSP model and the maths
library that it calls. The step is mostly bound by the 20 ps limit (11599 accepted time points
in 200 ns), and each time point takes 3.2 to 3.6 Newton iterations. The cost of a deck is
therefore close to the product of its simulated time and its device count.

Three solver settings were tried on that deck, each against the unchanged deck run at the same
time on the same machine (four runs at once):

=====================================  ======  ==========  ========  ========  ====
Setting                                CPU-s   Iterations  Accepted  Rejected  Code
=====================================  ======  ==========  ========  ========  ====
as in the benches (KLU, trapezoidal)   274     41395       11599     1502      18
abstol 1e-10 A and vntol 10 uV         271     40074       11600     1524      18
reltol 3e-3                            failed  46976       7023      31        none
Gear integration                       399     58441       14359     3836      18
=====================================  ======  ==========  ========  ========  ====

Looser current and voltage tolerances saved 3% of the iterations and no time. A looser relative
tolerance stopped at 131 ns with "timestep too small" at the source that gives the chain's stops. Gear
integration rejected 2.5 times as many time points and cost 46% more. The decks keep their
settings, so the solver is not a lever either, and the budget of 150 CPU-minutes is still
missed.

Least cost of the binding rows
------------------------------

The rows of the specification alone, without the project's own rows, need these whole-macro
conversions: Tref, 0.7, 0.9, 1.1 ns and 2Tref at every corner for the single-shot and function
rows, one 2 ns conversion through its re-arm at ss_cold for the rate row, and one 2 ns
conversion through its re-arm with the logic run on transistors at tt for the power row. The
table estimates what they cost in the CI run of commit 417c522. Each bench's CPU is taken from
its decks, and a deck that also holds a conversion for a project row (the chained Tref, the
2 ns input at ff_hot, the references of rate and power) is counted only for the share of its
simulated time that the binding conversions take. That share counts each conversion as its
passes times the loop (4.15, 5.72 and 3.35 ns at tt, ss_cold and ff_hot) plus about 60 ns for the idle count, the five states after it and the
clock to the next start, and the first 42 ns of a deck for the wake-up.

==========  =======  =========================================  ==================  ==========
Bench       Corner   Binding conversions                        Decks' CPU (s)      Binding (s)
==========  =======  =========================================  ==================  ==========
convert     tt       19, 26, 40, 54 and 61 codes                133, 965, 1341      2200
convert     ss_cold  9, 15, 28, 42 and 48 codes                 145, 684, 1117      1790
convert     ff_hot   23, 30, 44, 59 and 66 codes                113, 1107, 2263     2320
power       tt       117 codes, re-arm, logic on transistors    128, 1094, 739      1960
rate        ss_cold  103 codes and re-arm                       142, 1505           1050
==========  =======  =========================================  ==================  ==========

These five benches come to about 9320 CPU-s, 155 CPU-minutes, before the ring decks of the
resolution and loop rows, the mismatch run, the supply, wake-up and power-down decks and the
logic bench, which took about 30 minutes of analysis time in the same run. The budget of 150
CPU-minutes is therefore out of reach with the present macro of 590 MOSFETs, a 20 ps step bound
that a coarser step would make both slower and less exact, and a logic that needs about 60 ns
after each count. The budget stays pending. The project's own rows (the chained Tref, the odd
count, the full-scale codes, the sequence and late cases and the held code) take most of the
rest of the 322 CPU-minutes.

Fourth round, the conversion protocol
-------------------------------------

The protocol work added cases and made two decks longer, so each addition rides on a deck that
already runs, and one long deck was split. The CPU below is each bench's own ``cpu_minutes``
from ``signoff sim`` runs outside CI, with two to four other workers on the 8 cores.

========  =======  ======================================================================  =======  ===========
Bench     Corner   Change                                                                  CPU-min  Decks
========  =======  ======================================================================  =======  ===========
ring      every    a second search step where it gives another code                        +14%     as before
late      ss_cold  1.2 ns reference and 0.05, 0.15 and 0.3 ns in its chain                 6.1      one
sequence  tt       a write while armed and two 0.6 ns conversions in the trim change deck  17.1     as before
convert   ff_hot   the 2 ns input in a deck of its own                                     39.1     three
rate      ss_cold  references at the ring's code for 11 ps, then the chain at code 115     28.1     two in turn
power     tt       none (ready one clock after arm, 12 flip-flops on clk)                  34.7     as before
========  =======  ======================================================================  =======  ===========

The late bench's 6.1 CPU-minutes at ss_cold compare with 4.1 in the CI run of commit 417c522.
The convert bench at ff_hot ran its chains in 644, 898 and 727 CPU-s. The 2 ns input had run in
the second chain after 1.1 and 1.2 ns, so that chain alone took about as long as the other two
now take together, and the bench's wall time is now that of its longest deck. The rate bench costs more than before because it converts a 2 ns input at
10.9 ps instead of about 14 ps (139 passes against 108) and converts the references once more
before its chain. Its two decks run one after the other, about 28 minutes without load, which
is the longest single path of the sign-off run.

The ``.ci/run`` of commit 3d1cb9d on a fresh clone took 235 CPU-minutes for both sign-off runs,
by the shell's ``times``, and 45 minutes on 8 cores. The benches' own ``cpu_minutes`` were
convert 27.8, 17.7 and 39.6 at tt, ss_cold and ff_hot, power 37.3, rate 27.7, sequence 16.6,
late 7.0, 6.1 and 7.0, and held 2.29. The macro's rows took 2384 s of that run, and the last of
them to finish was the rate bench, whose two decks run one after the other.

Fifth round, the model
----------------------

The model bench simulates each ring stage in a window of its own, two stages either side, so
its decks are short: the windows at code 128 and, in two smaller decks, those whose trim unit
code 0 or 255 switches, then the noise deck, one pass unrolled for the narrowest surviving
pulse, and one run of the extracted ring. It runs three decks at a time. The planted schematic
fault reruns this bench alone at every corner.

The ``.ci/run`` of commit 79fc79a on a fresh clone took 197 CPU-minutes for both sign-off runs,
by the shell's ``times``, and 36 minutes on 8 cores. The model bench took 2.34, 2.65 and 2.15
CPU-minutes at tt, ss_cold and ff_hot, and the faults check 107 s. The other benches' own
``cpu_minutes`` were convert 21.4, 13.9 and 31.4, power 28.9, rate 21.1, sequence 12.7, late
5.2, 4.7 and 5.0, and held 1.63. Their decks are the same as in the run of commit 3d1cb9d and
gave the same figures, yet took 20 to 25% less CPU, so a bench's CPU time on this machine moves
with the machine's load by that much, and the lower total is not a saving.

The ``.ci/run`` of commit 97ccd12 on a fresh clone took 236 CPU-minutes for both sign-off runs,
by the shell's ``times``, and 43 minutes on 8 cores. With ``fired`` and ``stopped`` buffered in
the pulse latch every code grew (2 ns reads 125 at tt against 117, and 153 at ss_cold against
139), so each conversion simulates more passes. The benches' own ``cpu_minutes`` were convert
24.2, 21.3 and 37.1, power 35.7, rate 29.1, sequence 15.3, late 5.9, 5.7 and 6.1, held 1.59, and
the model bench 2.55, 2.90 and 2.46. The power bench's logic run took 946 CPU-s at its 100 ps
bound, where at 200 ps it had stopped after about 450.
