Sizing tables
=============

The ring stages and the other hand-written cells are sized from two kinds of tables that ``scripts/tables.py`` sweeps in ngspice on the PDK's sg13_lv models. You build them from the project root with::

    python3 scripts/tables.py build/tables

The script needs ``PDK_ROOT`` and ngspice on the path. It copies the PDK's ``.spiceinit`` into every run folder under ``build/tables/runs`` and sets ``PDK=ihp-sg13g2``, so the PSP OSDI models load. At most two ngspice processes run at once, each on one thread. Every run prints its CPU time, and the total is printed at the end. The script exits non-zero if any run fails, any measure is missing or a check below does not hold. A table with a failed run is not written. The tables are build outputs and are never committed.

gm/ID tables
------------

``gmid_nmos_tt.csv`` and ``gmid_pmos_tt.csv`` hold a DC sweep of VGS from 0 to 1.2 V in 5 mV steps at |VDS| = 0.6 V, W = 1 µm and L from 0.13 to 0.5 µm, at tt and 27 C. Bulk is tied to source. Values for the PMOS are magnitudes.

============== ==============================================
Column         Content
============== ==============================================
l_um           channel length
vgs_v          gate-source voltage
id_a           drain terminal current
gm_s, gds_s    PSP operating-point values (``@gm``, ``@gds``)
gm_id_per_v    gm/ID
id_w_a_per_m   ID/W (A/m is the same as µA/µm)
============== ==============================================

The reported gm is checked against the numerical derivative of the drain current wherever the current exceeds 0.1 µA, and the sweep fails if they differ by more than 3%. The header line of each file gives the largest difference found. If the model stops reporting ``@gm``, the table falls back to the derivative and its header says so. Note that at tt the NMOS carries less current at L = 0.13 µm than at 0.2 µm because of the halo implant, so the shortest length is not the fastest.

Delay tables
------------

``delay_<corner>_<temp>.csv`` holds the stage delay of a chain of 7 equal sg13_lv inverters. The chain is driven through 50 Ω with 50 ps edges, every net carries an estimated 1 fF wire load, and stage 4 is measured, so it sees a realistic input edge and is loaded by stage 5. The temperature label ``m40`` stands for -40 C.

====== ============= ==========
Corner Temperature   Supply
====== ============= ==========
tt     27 C          1.2 V
ss     -40 C, 85 C   1.08 V
ff     -40 C, 85 C   1.32 V
====== ============= ==========

The grid is L = 0.2, 0.24, 0.26, 0.28, 0.3 and 0.35 µm, WN = 0.5, 1.0 and 2.0 µm, and WP/WN = 1.8, 2.2, 2.6 and 3.0, with one common length for both devices.

============== ======================================================
Column         Content
============== ======================================================
tplh_ps        50% input fall to 50% output rise of stage 4
tphl_ps        50% input rise to 50% output fall of stage 4
delay_ps       mean of tPLH and tPHL
skew_ps        tPLH - tPHL, which drives the pulse width change
rise_ps        20% to 80% output rise, for slew-based noise estimates
fall_ps        80% to 20% output fall
method         ``trap``, or ``gear`` where a run was repeated with
               ``.option method=gear reltol=1e-4`` after a timestep
               failure
cpu_s          ngspice CPU time of the run
============== ======================================================

A run is rejected unless every delay lies between 0 and 1 ns and stage 4 settles within 5% of both rails. The whole sweep of 360 delay runs and two gm/ID runs takes 4 to 6 CPU-minutes on a shared machine, so the grid is not reduced.

At the end the script prints the delay and skew of the inverter with L = 0.26 µm, WN = 1.0 µm and WP/WN = 2.6 at every corner, with their ratios to tt. Use these ratios when you check the resolution and loop delay budgets of the ring across corners.
