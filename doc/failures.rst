Design failures
===============

Each entry is a failure met while the converter was designed, with its cause and the fix.

Ring sizing swept with a fixed-level pulse source
-------------------------------------------------

A first sizing sweep of the ring gave a supply sensitivity of the shrink of about 5% with
a PMOS four times the NMOS. The ``supply`` bench then gave 31% for the same sizes. The
sweep's pulse and clear sources stayed at 1.2 V while the ring's supply moved, so NAND A's
second input was overdriven at 1.08 V and underdriven at 1.32 V, which changed its strength
with the supply and cancelled most of the true dependence. The sweep's corner runs at 1.08
and 1.32 V were wrong in the same way. The sources now follow the ring's supply in every
deck, and the sizes were rechecked with the ``ring`` and ``supply`` benches.

Shrink near the rise-fall balance point
---------------------------------------

A PMOS 3.5 times the NMOS brought the supply sensitivity of the shrink down to 22% at tt,
but the ring then sat close to the width ratio at which the two inhomogeneous NANDs give no
shrink. Temperature and process move that balance point, and the shrink spread from 6.3 ps at
ff, -40 C to 28 ps at ss, 85 C in a sizing sweep. The ring inverters were set to a PMOS four
times the NMOS, on the side where the NMOS is the weak device. Neither the corner spread nor
the supply sensitivity is met there yet, which is recorded as pending.

Operating point of the ring at ss, -40 C
----------------------------------------

The ring has two static states, and with no clear active at time zero ngspice's gmin and
source stepping failed at ss, -40 C. Every ring deck now starts with the clear low, which
leaves one operating point.

Measures against a parameter in the control block
-------------------------------------------------

``.meas`` results and ``.param`` values are not vectors in ngspice's control block, so the
first ring bench printed no figure. The thresholds are now taken from the supply node
(``v(vddv)[0] / 2``) and the measures run in the control block. Values that must survive
``alterparam`` and ``reset`` are kept in control variables, because a new run starts a new
plot.

Equality counter counting reset values
--------------------------------------

In a first version of the control, the three gated clock edges that fill the bit 1
synchroniser counted as samples, so a conversion at a 4.5 ns loop ended after code 10
instead of 200. The RTL bench showed it. The equality counter now starts at 3, so five
real samples are needed.

d_cosim path in lower case
--------------------------

ngspice lowercases the path of the Icarus object in ``d_cosim``'s ``sim_args``, and does not
expand environment variables there. An object under a folder with capitals is not found, and
ngspice only warns. ``make logic`` writes the include with an absolute path and, where the
project's folder has capitals, copies the object to a lower-case folder under ``/tmp``.

Powered-down operating point at ss, -40 C
-----------------------------------------

The wake bench's operating point, with ``en`` low and the gated rail collapsed, did not
converge at ss, -40 C. ngspice spent over 14 minutes in source stepping before the run was
stopped. The wake transient now starts from every node at 0 V (``uic``), which is a power-up
from an unpowered macro.

Rate run past its time limit
----------------------------

The first rate bench simulated a fixed 2.4 us, since its run length came from a generous
estimate of the conversion time. The idle clocking after the second conversion cost as much
as the conversions, and the run passed 45 minutes on a loaded machine. Runs with more than
one conversion now end through a monitor source that follows ``valid`` after the last start.

Trim loads driven by minimum inverters
--------------------------------------

The first trim unit drove the source and drain of its two loads from minimum inverters. The
trim range at tt came out twice the planned one, and the shrink at a fixed code changed 31% from
1.08 to 1.32 V, against 9% for the same loads tied to the rails. Each ring edge pushed the
channel charge of a load into its control node, and the weak driver let that node follow the
edge, so the load depended on the driver's strength and so on the supply. Each driver now scales
with its load (an NMOS of 0.6 times and a PMOS of 1.2 times the load's width), and the supply
bench gives 11.9% at the code found at 1.2 V.

Shrink set by NAND width alone
------------------------------

Sized as a trim, the NAND widths could not reach the range that mismatch needs. The shrink grew
as about 17 ps times ln(βA/βB) at tt, so a range of about ±45 ps would have needed a width ratio
of 0.1 to 100. Loads switched between neighbouring nodes of opposite polarity give about 7 ps a
pair at tt for 1 µm of NMOS, scale only 0.7 to 1.5 times over the corners against 0.6 to 2.1 for
the NAND shrink, and hold the loop delay at every code. The NANDs keep a small inhomogeneity
(βA = 1.17, βB = 0.855) that centres the range, and the trim units set the rest.

Trim range lost to the extracted wiring
---------------------------------------

On the extracted core the trim range at ss_cold, -40 C ran from -19.5 to 78.3 ps, against
-62.1 to 77.4 ps on the schematic, and its low end missed the -38.2 ps that mismatch needs.
Every ring node carried 3 to 8 fF of wiring, which slowed the edges and cut the range by about
30%. The odd node of every trim unit in the second arc also carried about 1.4 fF more than
its even partner, because it sat on an inner ring track and on the longer block track. A load
on a node of one polarity shifts the shrink as a NAND does, and 14 fF of odd-node excess
raised the middle of the range by 15.6 ps at ss_cold but only 5.5 ps at ff_hot, both at -40 C.
The second arc now puts its even nodes on the inner tracks, and the blocks above the row are
mirrored so that their tracks face the row as below it, which leaves the pairs within 0.2 fF.
The trim LSB grew from 0.3 to 0.375 µm, NAND B fell from β = 0.855 to 0.53 to lift the range
at ff_hot, and the inverter channel fell from 0.2 to 0.19 µm to give the slow end back the
loop delay that the wider loads took.

Extracted core twice as costly to simulate
------------------------------------------

Magic writes every finger of a multi-finger device as a transistor of its own, so the
extracted core held 556 transistors against the schematic's 276, and each whole-macro pass
cost about 1.7 times as much as on the schematic (a 0.6 ns conversion at tt took 280 CPU-s
against 166). The simulation time of the kit's PSP model grows with the number of devices,
whatever their size. `scripts/merge_fingers.py` now writes the fingers that share all four
nets back as one device with `ng` fingers, as the schematic gives them, with the diffusion of
every finger summed, and the configurations sign off on that netlist. Note that the kit's
model does not treat the two forms alike. An inverter loaded by four separate 1.2 µm NMOS
loads switched 6% slower than one loaded by a single 4.8 µm device with ng=4 and the same
total diffusion, and at tt the merged core gives a loop delay about 3% shorter and a shrink
about 1 ps lower than Magic's netlist.

Sparse solver slow once the selects were driven
------------------------------------------------

With the trim selects driven by the logic instead of tied to the rails, ngspice's default
Sparse 1.3 solver spent most of each step factoring the matrix, and a 0.5 ns conversion took
698 CPU-s. The whole-macro decks and the wake deck now set `.option klu`, which gave the same
time points, the same code and 162 CPU-s.

Supply sensitivity lost on the drawn core
-----------------------------------------

On the drawn core the change in resolution from 1.08 to 1.32 V at tt was 34.2% (17.17 and
12.42 ps), against 11.9% on the schematic. NAND B had been narrowed from β = 0.855 to 0.53 to
lift the trim range at ff_hot, so more of r came from the NAND inhomogeneity, which tracks the
supply, and less from the trim loads, which do not. A trial copy at β = 0.855 gave 16.9% but
fell 0.15 ps short of the range at ff_hot, -40 C.

Fixed by taking the middle of the range from loads instead of NANDs. Ring decks of the core
alone on trial copies of the extracted netlist, at tt and 27 C, split r at the code for 14 ps
into the middle of the range c and the trim's half-range h at 1.08, 1.2 and 1.32 V:

- With both NANDs at β = 1, c was 0.3 ps and h moved 8% over the supply; the trim alone gave
  10.3% at code 160.
- A single NMOS load with source and drain on ground, 10 µm at 0.15 µm over four odd nodes,
  moved c to about 15 ps, but c moved 20% over the supply, most likely because the load's overlap
  capacitance acts as a plain capacitor on the odd node and follows the stage's rise-fall skew, which
  changes with the supply. The drawn core with these loads gave 29.7% at code 122.
- The same loads at 0.5 and 1 µm channel length moved c 16.5% and 18%.
- A fixed unit with an even-node load whose controls sit on VDDV, so that its channel never
  forms and its overlap cancels the odd load's, moved c 3.8% over the supply (four units of
  6 µm at 0.15 µm).

The NANDs are now as wide as their neighbours and four fixed units of 5 µm set c. Ring decks of
the drawn core at code 132 give r of 13.61, 13.39 and 13.04 ps at 1.08, 1.2 and 1.32 V (4.3%);
the supply bench's own figure, with its own search, is in the README's results. After the
TSPC's clock buffer, below, the supply bench gave 11.9% in the CI run of commit 8fbbdf7.

Trim range short of the drawn core's mismatch at ss
---------------------------------------------------

Twelve seeds of the drawn core, each a ring deck at code 122 with the kit's MOS mismatch,
spread 24.0 and 26.3 ps at ss_cold at -40 and 85 C, against 12.9 ps for the schematic's seeds
from which the range rows had been set, and 14.3 ps at tt. The range at ss_cold, -40 C ran from
-44.4 to 93.6 ps, which covers 2.1 sigma below and 3.0 sigma above. A wider NMOS would have cut the
spread, since the NMOS carries most of it, but the trim loads act mostly on the falling edge: an
NMOS 1.6 times as wide cut the half-range at tt from 60 to 11 ps, and one 1.5 times as wide and
1.5 times as long from 60 to 32 ps while the spread fell only to 10.1 ps.

Fixed with longer trim loads. Per µm of width a load of 0.34 µm gave about 4 times the shrink
of one of 0.15 µm, while the loop load grows mostly with width, so the units now have loads of
0.15 to 2.4 µm at 0.34 µm in place of 0.375 to 6 µm at 0.15 µm. On the drawn core the 12 seeds
at code 132 spread 12.0 to 13.25 ps at tt, 21.7 to 22.5 ps at ss_cold and 7.7 to 8.35 ps at
ff_hot over the two temperature ends, in ring decks of the core alone with the kit's MOS
mismatch. The range covers at least 4.8 sigma of them on each side at every corner and
temperature end. ``make seeds`` repeats the seeds with the ring bench itself, each with its own
search, at the corners' own temperatures: 22.34 ps at ss_cold (-40 C) and 8.65 ps at ff_hot
(85 C), and every seed lands within 12.27 to 15.69 ps after its search. The range rows take 3.5
sigma of the larger figure at each corner: 13.25, 22.5 and 8.65 ps.

Full-scale codes above the line of the references
-------------------------------------------------

On the drawn core the 2 ns code was 103 at ss_cold against 99 on the line of Tref and 2Tref,
and 3.33 LSB off at tt, while 0.7 to 1.1 ns lay on the line within 1 LSB. The shrink per pass
appears to fall for pulses wider than about 1.2 ns (15.5 ps on the ring bench's 1.6 ns pulse
against 16.7 ps calibrated at ss_cold). The cause is not found yet.

A second look, before the trim loads changed: a ring deck of the core alone at ss_cold, -40 C
and code 119, whose 2 ns pulse ran until it vanished (115 passes, 800 ns), shrank by 15.39 ps a
pass while its width fell from 1.2 to 0.6 ns and by 14.67 ps from 2.0 to 1.2 ns; at tt, -40 C
and code 134 the same figures were 12.70 and 12.48 ps. So the shrink of the core itself falls
with the width, by about 5% at ss_cold and 2% at tt. Moving the 114 couplings between ring
nodes of the two arcs to ground left it (15.62 and 14.49 ps), so it is not crosstalk across the
fold, and the controls of a thermometer unit settled within 0.5 ns of each edge after a kick of
at most 18 mV. Each pass's shrink scattered by about 5 ps rms around these means at the 20 ps
step, so only means over tens of passes can be compared. Besides, one code of a reference moves
the line at 2 ns by about 2.3 LSB, so a limit of 1.5 LSB can be missed from the rounding of the
two references alone.

On the redrawn core the full-scale code at ss_cold lay 7.33 LSB above the line (rate bench),
and the single-shot error at 1.1 ns reached 1.67 LSB at ss_cold (codes 13, 19, 33, 43 and 51 for
0.6 to 1.2 ns) in the CI run of commit b34b792. Ring decks of the core alone at ss_cold, -40 C
and code 131, over 20 passes of a 2.0 and a 0.9 ns pulse, gave 13.76 and 14.97 ps with a 20 ps
step and 13.83 and 15.05 ps with a 5 ps step, so the simulator's step is not the cause; local
drivers four times as wide gave the same. With the TSPC and its dummy taken out of the netlist
the two pulses gave 12.84 and 12.55 ps. The TSPC's clock inputs load the tap by the state of
its stages, which settle during the pulse, so a wide pulse saw a different load at its trailing
edge than a narrow one, and the dummy at the other tap, held in reset, could not match that.

Fixed by a clock buffer of two inverters inside the TSPC cell, so that each tap sees one
inverter's gate whatever the stages do. The same ring decks then gave 16.54 and 16.12 ps for
the 2.0 and 0.9 ns pulses, within the scatter of 20 passes. The buffer also clocks the TSPC on
pulses narrower than its own clock inputs took, so the counter now counts the passes down to
the width at which the ring loses the pulse: at ss_cold every code grew by about 28 and the
offset To fell from 0.39 to 0.04 ns, and each conversion simulates those passes too.

Shrink carried by fixed loads
-----------------------------

The drawn core of commit 7d094ec took about 11 of its 14 ps from four fixed load units, with
both NANDs as wide as their neighbours, so the NANDs' width ratio no longer set the shrink.
The fixed units are gone, and the NANDs carry the shrink again. Three levers were tried in
turn, each with ring decks of the core alone on copies of an extracted netlist at code 128, tt
and 27 C, r taken over passes 2 to 22 of a 1.6 ns pulse:

- The inverter ratio, with NAND A at beta 1.5 and B at 0.66: a PMOS of 3, 4, 5, 6 and 7 um
  against the NMOS's 1 um gave 41.8, 38.6, 34.6, 31.2 and 31.7% from 1.08 to 1.32 V. All
  miss the supply row, and the ratio stays at 4.
- The split of beta, with the PMOS at 4 um: B alone (beta 0.44) gave 40.5% and A alone (beta
  2.28) 31.8%. A's shrink tracks the supply less than B's, and a B wider than its neighbours
  stretches the pulse by an amount that falls with the supply faster than A's shrink does. A
  at 3.0 and B at 1.25 gave 25.1%, A at 3.5 and B at 1.6 gave 22.7%, and on the redrawn wiring
  A at 3.3 and B at 2.0 gave 19.8% at 13.55 ps.
- A wider trim range was not needed.

NAND A stands at beta 3.3 and B at 2.0, and ``make nand-share`` records the share of the NANDs
in doc/nand_share.rst. The supply bench holds the code found at 1.2 V and gave 20.1% at tt.

Shrink per pass that swings over some 18 passes
-----------------------------------------------

The supply bench first measured r over passes 2 to 8, as the ring bench does, and read 30.2% at
tt on the redrawn core, against 19.8% over passes 2 to 22 of the same core in a ring deck. Ring
decks at code 129 that measured every pass, with a 5 ps step, showed that the shrink per pass
rises and falls by about 1.5 ps over some 18 passes: at 1.08 V from 15.8 to 17.0 and down to
14.0 ps, at 1.32 V from 12.8 to 11.6 and up to 13.7 ps. The 20 ps step showed the same shape.
The phase of the swing moves with the supply, so six passes read a part of it as supply
sensitivity. A conversion averages many passes, so the supply bench now measures its three
held-code runs over passes 2 to 22, about one period of the swing.

The swing comes from the fold. Stage k stands beside stage 63-k, and the inner ring tracks of
the two arcs ran side by side, so 20.6 fF coupled ring nodes of the two arcs, about 0.78 fF a
pair. With those capacitors moved to ground in a copy of the extracted netlist, the shrink per
pass stayed within 12.7 to 14.6 ps over 23 passes at tt and code 129, against 12.2 to 15.9 ps
before. A grounded Metal2 shield now runs between the two arcs' tracks, which cuts the
coupling to 9.3 fF, most of it 0.17 fF a pair between the Metal1 straps of neighbouring slots,
and the swing to 13.3 to 15.1 ps.

First counter stage that dropped passes
---------------------------------------

At ss_cold a 0.6 ns conversion read 41 as the first after enable and 37 in a chain, and the
TSPC toggled 37 times on 40 passes. Its output stack had the clocked device above two floating
nodes, whose charge depended on the last conversion and was shared onto the stored node at the
clock edge. The benches had started every first conversion 80 ns after enable, because a start
at 40 ns read one code more, so no row saw it. The new stage puts the clocked device next to
the stored node, discharges the nodes below it while the clock is low, ties every internal node
in reset and holds the stored node with a weak keeper. On the schematic it toggled once on every
pass from any start charge at every corner.

Drawn, it did not: at ss_cold a 0.6 ns pulse gave 27 rises at the tap and 19 toggles. The
block drew every net of the stage on parallel Metal2 tracks 0.5 um apart, so the stored node
coupled to the precharged node by 4 fF and the buffered clock to the input stage by 3.7 fF,
and the wiring slowed the clock buffer until a 300 ps tap pulse reached the stage as a runt.
The stage is now drawn in two rows with short tracks, in an order that keeps the stored node
away from y and z, and its clock buffer and stack are wider. Core decks of the extracted core
count every full pass at ss_cold, tt and ff_hot from either start charge, and the last, dying
pass (236 ps at ss_cold, 145 ps at tt) is sometimes not counted. The convert bench counts the
rises of the buffered clock beside every code, and the chains now start one clock after
``ready``.

Level tap on the node of the wrong polarity
-------------------------------------------

The first ring-level tap took its input from n41, which is high at rest, because the core's
instance line named the ring's ports n41 and n42 in the wrong order. The late-stop bench read
``over`` inverted on all three conversions, and the layout, drawn to the schematic, put the tap
on n41 too. The core now taps n42, which is low at rest, with the dummy on n41.

Operating point of the ring decks with the new stage
----------------------------------------------------

With the new stage's keeper, the ring bench's operating point failed at tt, 85 C, and on one
seed at ss_cold: gmin and source stepping failed, and the transient start stopped with a time
step too small at ``clear_n``, ``fired`` or ``bit0``. A node shunt of 1e14 ohm solved the first
and not the second, 1e12 ohm the second and not the nominal ss_cold at 85 C, and 1e13 ohm both.
Starting from zero with ``uic`` and a longer clear gave a ring with more than one edge and a
wrong shrink. The ring and supply decks carry the 1e13 ohm shunt.

The shunt alone still failed on two of the 12 tt seeds in the CI run of commit 9c3851b ("Transient
op failed, timestep too small"). The ring and supply decks now also guess every ring node at its
level under the clear (``.nodeset``, low for even stages and high for odd ones), and the decks
that the whole-macro benches and the make targets build from the ring bench rename every ring
node of the extracted core, not only n16, so the guess reaches them too. With it, 12 seeds at each
of tt, ss_cold and ff_hot found their operating point. A supply ramped from 0 V with the clear
held was tried first and dropped: it left edges in the ring that need up to a loop to leave
through NAND B, one still stood at the release at ss, 85 C, code 255, and at tt, -40 C the early
crossings moved the measured passes so that r read -137 ps at code 0.

Transfer curve bent at ss_cold by the level tap
-----------------------------------------------

On the redrawn core at ss_cold and code 120 the convert bench read 9, 15, 27, 40 and 47 for 0.6
to 1.2 ns and the rate bench 102 for 2 ns, 4.33 LSB above the line of its 0.6 and 1.2 ns
references (CI run of commit 9c3851b). A deck of the extracted core alone, whose 2 ns pulse ran
until it died and whose every ring node was saved, gave about 14.1 ps a pass down to 0.8 ns and
then 16.6 ps at 0.6 to 0.7 ns and 19.0 ps at 0.4 to 0.5 ns; at tt it stayed near 14.1 ps down to
0.6 ns. Split stage by stage, all of the rise came from stages 40 to 44. The level tap's output
wire couples 1.33 fF into n41, the dummy's ring node, and 1.79 fF into the dummy's inner node,
and at ss_cold the output swung 0.41 to 0.66 ns after each edge on n41. When the next edge on n41
fell inside that swing, the coupling moved it and shortened the pulse. The same deck with every
coupling of ``ring_level`` moved to ground lost the bend (14.54 ps at 0.6 to 0.7 ns), while 10 pF
on every trim control node, 1 pF on the NAND stack nodes or a netlist without the TSPC pair kept
it.

Fixed by a level tap of twice the widths, 1.2/0.6 um and 2.4/1.2 um at 0.13 um, for the tap and
its dummy alike, so that ``ring_level`` crosses mid-rail 0.32 ns after the ring edge instead of
0.51 ns. On the extracted core at ss_cold the shrink then stayed within 0.33 ps from 0.6 to 2 ns
(14.77, 14.56, 14.88, 14.78 and 15.30 ps from the widest bin to 0.45 to 0.6 ns), the loop grew by
7 ps and the core's size did not change.

Trim range short of the redrawn core's mismatch at ss_cold
----------------------------------------------------------

Twelve mismatch seeds of the redrawn core spread 30.73 ps (sigma) at ss_cold before the search,
against 18.01 ps at tt and 13.86 ps at ff_hot (``make seeds``, r at code 128 interpolated between
codes 0 and 255), because the NANDs that now carry the shrink add their own mismatch. The trim
range rows would then need r at most -100.6 ps at code 0 and at least 128.6 ps at code 255 at
ss_cold. The core reaches -91.5 ps at code 0 at -40 C, which misses the low row by 9.1 ps, while
every seed's own search still landed within 11.71 to 15.51 ps.

The range grows with the trim units, and so does the loop, whose slowest end (ss_cold, 85 C)
must stay within 6.5 ns. Three sizes were drawn and extracted, DRC and LVS clean, and run with
the ring bench at ss_cold:

=====================  ==========  ==================  ==========  =============
Trim units             Core (um2)  r at code 0, -40 C  Loop, 85 C  r found, 85 C
=====================  ==========  ==================  ==========  =============
as drawn, LSB 0.15 um  11891       -91.5 ps            6.4437 ns   14.00 ps
LSB 0.16 um (x1.067)   12036       -99.1 ps            6.5015 ns   13.32 ps
LSB 0.17 um (x1.133)   12181       -106.7 ps           6.5585 ns   8.30 ps
=====================  ==========  ==================  ==========  =============

A range that met the low row would need units about 1.08 times as wide, and the loop would then
exceed 6.5 ns at ss_cold, 85 C. At 1.133 times the range also bent, so the search's straight
line between codes 0 and 255 found code 112 and 8.30 ps at 85 C. The units stay as drawn.

Those seeds were drawn before the level tap's widths were doubled. On the present core the same 12
seeds gave other draws, likely because the redrawn netlist lists its devices in another order, and
they spread 15.90 ps at tt, 26.94 ps at ss_cold and 11.89 ps at ff_hot, and the ss_cold rows
became -87.3 and 115.3 ps, which the core meets with 4.2 and 20.2 ps to spare. The two draws
at ss_cold differ by 12%, within the scatter of a sigma taken from 12 seeds (about 21%), so the
low row at ss_cold has little margin. The tt rows keep the stricter figures of the first draw.

Full-scale code below the line of its references at tt
------------------------------------------------------

After the level tap was widened, the power bench at tt read 116 for 2 ns against 118.33 on the
line of its 0.6 and 1.2 ns references (18 and 61), 2.33 LSB (CI run of commit 465bb20). The
extracted core alone at code 128, whose 2.1 ns pulse ran until it died, shrank 13.98 to 14.75 ps
a pass in every bin of width from 0.4 to 2.1 ns but one, 15.07 ps at 1.4 to 1.6 ns, with single
passes up to 16.35 ps. Split stage by stage, the extra shrink of those passes came from stage 21 (0.85 ps) and
stage 43 (0.30 ps). The Metal4 column that took ``ring_level`` to the bottom edge ran from the
level tap above the row across the row and over the trim unit on n21 and n22 below it, and
coupled 0.52 fF into n21. ``ring_level`` switches about 0.2 ns after each edge on n42, which is
the moment when the pulse's other edge passes n21 if the pulse is about 1.57 ns wide, so every
conversion longer than that lost about 1 ps a pass over some ten passes. The 0.6 and
1.2 ns references never reach it, so the full-scale code fell below their line.

Fixed by taking ``ring_level`` out at the core's top edge, above the level tap, so that its
column crosses no ring wire. The extraction then has no coupling from ``ring_level`` to n20, n21 or
n22, and the same deck shrank 13.79 to 14.30 ps a pass in every bin from 0.4 to 2.1 ns at tt,
13.58 to 14.70 ps from 0.5 to 2.1 ns at ss_cold (code 120) and 14.33 to 14.70 ps from 0.4 to
2.1 ns at ff_hot (code 123).

Logic deck of the power bench stopped short
-------------------------------------------

With the ring level's column moved, the power bench at tt converted 2 ns into 117 and its logic
deck, which runs the logic on the kit's transistors with the passes and loop of the macro's
conversion (117 passes of 4.19 ns), stopped at 196.674 ns with a time step too small at
``clk``. It never re-armed, so the bench had no power figure. The same deck stopped at 173.89 ns
with a 100 ps bound instead of 200 ps, and at 196.674 ns with a 1e12 ohm shunt on every node. With
Gear integration it ran to its end in 777 s and gave 71.7 pC from the start to the re-arm and
35.5 uA armed, against 73.2 pC and 37.9 uA of the trapezoidal deck of the CI run of commit
465bb20, which had 116 passes. The logic deck now uses Gear integration, and the power bench at
tt, whose conversion gives this pass count on the present core, is the case that shows it.

Trim search on one straight line
--------------------------------

The ring bench found its trim code on the straight line between r at codes 0 and 255 and took
the r of that code as the resolution. r is not straight in the code, because the four binary
units and each unit of the thermometer do not add up evenly, and mismatch moves every unit on
its own. The corners landed within 0.63 mean trim steps of 14 ps, but the 12 mismatch seeds at
tt landed at 12.50 to 16.03 ps, up to 2.66 steps off (seed 2, code 101). Their sigma over mean
came to 7.2%, although a mean step of about 0.75 ps allows about 2%.

The search now takes a second step, on the line through the first code and the end code across
14 ps from it, and keeps whichever of the two codes lands nearer. The seeds then land within
0.98 steps (13.35 to 14.73 ps, sigma over mean 2.7%), and every corner at both temperature ends
within 0.52 steps. The ``trim_landing`` and ``trim_landing_seeds`` rows hold the search to one
mean step. The tightest seed is seed 10, which the first code left at 14.85 ps on code 112. The
carry from 111 to 112 moved r by only 0.12 ps there, so the second code, 111, gave 14.73 ps.

Stop lost on a short interval
-----------------------------

The pulse latch enabled its stop input only once ``fired`` was high with stop low, so that a
stop in the idle time before a start could not set ``stopped``. That enable was set two gates
after ``fired``, and a stop that came before it was never accepted. The pulse then ran until
the disarm, filled the loop, and the conversion read as one whose stop never came. The latch's
block testbench read the 0.05 and 0.15 ns intervals as pulses of 5.25 ns at tt, 5.39 ns at
ss_cold and 5.19 ns at ff_hot, with ``stopped`` low. The late-stop bench at ss_cold, with 0.05,
0.15 and 0.3 ns added to its chain, read code 1 with ``over`` high for all three, where the
line of its 0.6 and 1.2 ns references (codes 3 and 10 at trim code 200, r 85.7 ps, To 343 ps)
gives 0.

The stop enable is now set by ``arm`` with stop low, as the start enable is, and ``stopped`` is
set by a three-input gate of stop, the stop enable and ``fired``. Start and stop are each high
for at least 0.3 ns, so a stop that rises before ``fired`` sets ``stopped`` as soon as
``fired`` rises, while a stop in the idle time still sets nothing because ``fired`` is low. A
stop that is still high when the start comes ends the pulse at once. Such a pulse lasts the
latch's own delay from ``fired`` to ``stopped_n``, so for 0.05 ns the block testbench reads
136 ps at tt, 240 ps at ss_cold and 82 ps at ff_hot, each narrower than the pulse of the 0.3 ns
interval (327, 299 and 328 ps). The late-stop bench then read these codes for 0.05, 0.15 and
0.3 ns, all with ``over`` low:

=======  ==========  ===============  ===============
Corner   Codes       On the line      r and To
=======  ==========  ===============  ===============
tt       0, 0, 1     0, 0, 0.5        66.7 and 267 ps
ss_cold  0, 0, 0     0, 0, 0          85.7 and 343 ps
ff_hot   0, 0, 2     0, 0, 1.5        66.7 and 200 ps
=======  ==========  ===============  ===============

The late-stop bench carries the three intervals at every corner, and the block testbench fails
on a lost stop.

Ready before the arming had settled
-----------------------------------

``ready`` was a bit of the state code and rose with ``arm``, 62 to 112 ps after it at the pin,
while the pulse latch's enables and the ring's clear release were still settling. On the first
cut a full-scale conversion started 44 ps after ``ready`` at ss_cold read 2 codes below one
started 5 ns after it, so every chained start of the benches waited one clock, and ``ready``
did not yet mean that a start was accepted. A state ARMING now holds ``ready`` low for one clock
after ``arm`` rises, and every chained start of the benches comes 0.1 ns after ``ready``. At
ss_cold the convert chains started 0.1 ns and 5 ns after ``ready`` read the same codes (9, 15,
28, 42, 49 and 9, on the tree of commit 33716bb).

Trim word loaded one conversion late
------------------------------------

The control loaded ``trim`` only in OFF and in the first clear clock after a conversion, so a
word written while the macro was armed reached the ring only after the next conversion. The
product's search writes a code and converts Tref and then 2Tref, so it paired a Tref code at
the old code with a 2Tref code at the new one. On the drawn core at tt, code 131 with 200
written 20 ns before a 0.6 ns start read 24, the code of 131, against 6 for a plain conversion
at 200. The control now compares the pins with the held word while armed. A difference drops
``ready``, keeps the latch armed for two clocks so that a start that raced the write is still
converted, and runs the clear again, which loads the word. The sequence bench writes 128 over a
held 255 while armed, and its next 0.6 ns conversion read 19, as did the one after it.

Trim word torn by a write across the sampling edge
--------------------------------------------------

The pins were sampled once, on the clock edge that ends the first clear clock, while the host
writes them on its own clock. A write from 127 to 128 whose low bits had changed at that edge and
whose top bit had not loaded 0 for one conversion. The pins are now sampled on two edges in a
row and a word is loaded only when both samples agree. A torn sample is never loaded, and the
word then differs from the held one in ARMED and is loaded by a new clear. The logic bench tears
writes 20 ps before, at and 20 ps after a sampling edge, and a copy of the logic that loads from
one sample failed those cases.

Mismatch seeds of the whole macro were other dies than the ring bench's
------------------------------------------------------------------------

A seed names a draw of the kit's mismatch models, and ngspice draws each transistor's values in
the order of the flattened netlist. The ring bench instantiates the core first, while the macro
instantiates the power header and the pulse latch ahead of it. With the header of seed 1, every
one of the core's 304 transistors had other values of w, l, delvto and factuo in a whole-macro
deck than in the ring bench's deck of that seed, so a seed chosen from the ring bench would have
been simulated in the macro as another die. ``make search`` therefore writes the macro's
subcircuit with the core's instance first, and it compares the draws of every transistor of the
core in each of its decks with the ring bench's deck of the seed before it simulates, and stops
if any differs.

Model counted the wiring twice
------------------------------

The model first simulated each ring stage from the schematic cells and added every node's wire
capacitance from the extracted core. At tt and code 128 it gave r = 15.0 ps and a loop of
4.91 ns, against 14.03 ps and 4.15 ns on the extracted ring. The kit's MOS models add their own
estimate of the wiring (overlap and fringe capacitance) unless an instance sets
``pre_layout=0``, which the extracted netlist does on every device, so the model had counted
the wiring twice. The extracted core without its capacitors ran a loop of 2.91 ns, and the
schematic ring without them 3.69 ns. The model now gives the cells' devices
``pre_layout=0`` as the extraction does, and the same windows then gave 4.115 ns.

Model lost the level tap's coupling
-----------------------------------

With the wiring counted once, the model gave 12.69 ps at tt (9.6% low), 19.31 ps at ss_cold and
16.81 ps at ff_hot, against 14.03, 20.48 and 17.87 ps on the extracted ring. Comparing the width
that each stage takes off a pulse in the first pass of the extracted ring put most of the 1.3 ps
at nodes 41 to 44, where the level tap and its dummy sit. The model had tied every extracted
capacitor that did not join two ring nodes of a window to ground, but the drawn ``ring_level``
wire and the taps' inner nets switch with the ring, one stage apart. Each cell on a ring node is
now written out device by device in its window, with its inner nets named as the extraction
names them, so each capacitor reaches the net that it joins. The model then agreed within 2.5%
at every corner.

ngspice notes split a printed figure
------------------------------------

The command benches wrote ngspice's stderr into the same log as its stdout. Stdout is written
in blocks, so a note on stderr could land inside a half-written line. At tt and -40 C the
model's noise deck needs gmin stepping for its operating points, and 130 notes split the line
``sigma_v_17 = 0.00106289`` after its first digit, so the bench stopped on an unreadable figure.
The benches now keep stderr in a file of its own beside the log and look for an aborted run in
both. tests/test_spice_log.py runs a stand-in for ngspice that splits a figure that way.

Pulse started late behind the control's resets on fired
-------------------------------------------------------

The start latch's node ``fired`` was pulled up by one 0.8 um PMOS, and it drove the pulse
driver into NAND A, the TSPC's reset and the control. The synthesised control hangs ten counter
resets and its synchroniser's input on that net, 53.3 fF at the kit's Liberty capacitance with
its wire, where the co-simulation and the pulse latch's block testbench had put one
``sg13g2_buf_1``. The start of every pulse therefore waited for 53 fF to charge, and its end did
not. With the control's own input pins on every input net of the co-simulation, the convert bench
read 1, 6, 20, 35 and 42 for 0.6, 0.7, 0.9, 1.1 and 1.2 ns at tt, 1.83 LSB off the calibrated
line at 0.7 ns. At ss_cold ``fired`` reached mid-rail 0.57 ns after the start and fell back
when the 0.5 ns start pulse ended, so the start was lost and neither chain converted. The block
testbench with ten ``sg13g2_dfrbpq_1`` resets and a synchroniser flip-flop on ``fired`` gave a
pulse of 433 ps for the 0.6 ns interval at tt and 193 ps at ss_cold, where the 0.05 and 0.15 ns
intervals also lost their stop. The latch nodes now stay inside the cell, and two inverters
drive ``fired`` (a 2.4 um PMOS) and ``stopped`` to the control and the TSPC. The block
testbench then gives 668 ps at tt and 695 ps at ss_cold, and convert reads 26, 33, 47, 62 and
69 at tt and 18, 24, 37, 49 and 55 at ss_cold, each within 0.5 LSB of its line (``signoff sim``
on commit d8f7544). At the crossings of ss at 1.08 V and 85 C and of tt at
1.08 V, it reads 16, 23, 37, 52 and 59 and 21, 29, 43, 58 and 65, within 0.5 and 0.67 LSB.

Rate rows at the guard band's edge after the pulse latch's buffers
------------------------------------------------------------------

With ``fired`` buffered, a pulse no longer loses width at its start, so every code at ss_cold is
about 15 higher and a full-scale conversion takes about 14 more passes. The rate bench at ss_cold
converted at code 115, where its chain's references read 25 and 79 and solve 11.11 ps, and 2 ns
read 153 at 1.058 MS/s, 2.0 LSB above the line of those references (``signoff sim`` on commit
ab1c8c2). The first of these is 0.11 ps above the guard band's low edge of 11 ps, which the row
``rate_band_edge`` holds the deck to, and the second misses the 1.5 LSB of ``rate_code``. The
ring search at ss_cold gives 10.46 ps at code 116 in this run and gave 7.80 ps at code 114 on the
same core (the case of tests/test_rate_edge.py), so code 114 lies about 1.3 ps below 115, near
9.8 ps calibrated. There a 2 ns conversion would take about 19 more passes, about 0.95 MS/s by the
same loop and states (an estimate, not simulated), and a part that reads below the band is
searched again, so no code places this die at the band's edge. One code of the 2Tref reference
moves the line at 2 ns by 2.3 LSB, so the 2.0 LSB can come from the rounding of the references
alone. The row read 0.67 LSB in the CI run of commit 79fc79a. Both rows are listed as missed in
``signoff/pending``, and the band and the bench's choice of code are unchanged.

Logic run of the power bench stopped at the clock
-------------------------------------------------

With the pulse latch's buffers the power bench's conversion at tt reads 125 passes, and the logic
run on transistors, with Gear integration and a 200 ps bound, stopped at 315 ns with a time step
too small at ``clk``, so the run never re-armed and the bench failed. The same deck with a 100 ps
bound ran through and re-armed at 626.2 ns, as the co-simulated macro did at 626.3 ns, in 926
CPU-s against about 450. The logic run now takes the 100 ps bound.
