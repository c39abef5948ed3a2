# Malrit

Malrit is a cyclic pulse-shrinking time-to-digital converter for the receiver of a laser
range finder. It turns the interval between a start and a stop edge, up to 2 ns, into a
10-bit pass count in steps of 7 to 21 ps. It is a hard macro in IHP SG13G2 with sg13_lv
devices, running from one 1.2 V supply (1.08 to 1.32 V) over -40 to 85 C, with a power
enable and a defined wake-up.

A set-reset latch turns the two edges into one pulse, which NAND A couples into a ring of 62
inverters and two NANDs. The latch's own nodes drive only the pulse, and `fired` and `stopped`
reach the control and the TSPC through buffers, so the logic's load never delays an edge of the
pulse. The width ratio of the two NANDs to their neighbours sets the shrink
without any bias voltage. NAND A is 3.3 times as wide as its neighbours and shrinks the pulse
on every pass. NAND B, which sees the pulse with the other polarity, is 2.0 times as wide and
stretches it by less, and its stretch falls with the supply faster than A's shrink, so the sum
tracks the supply less than either. Together they give about 14 ps at the middle trim code on
the nominal die. Nineteen switched units, set by the host's `trim[7:0]`, move that shrink up or
down on each die to cancel process and mismatch. A TSPC toggle flip-flop on a ring tap, behind
a clock buffer of two inverters, counts the passes until the pulse vanishes, and a 9-bit
counter on the kit's standard cells holds the upper bits. The interval is Tin = r·code + To,
where you solve the resolution r and the offset To from the codes of two references, Tref =
0.6 ns and 2Tref = 1.2 ns, with `malrit/calibration.py`. Intervals shorter than To are not
resolved and read a code near 0. At the searched trim code To is 0.24 ns at tt, 0.31 ns at
ss_cold and 0.22 ns at ff_hot (convert bench, CI run of commit 97ccd12).

```
            en ──────────────┬──────────────────────────────────────────────┐
                      ┌──────┴───────┐ VDDV                                 │
  VDD ────────────────┤ power_header ├───────────┬──────────────┬───────┐  │
                      └──────┬───────┘ rail_good │              │       │  │
                             │                   │              │       │  │
  start ──┐          ┌───────┴──────┐ pulse_n ┌──┴────────────┐ │       │  │
  stop  ──┴─────────►│ pulse_latch  ├────────►│ core          │ │       │  │
                     │ fired stopped│         │ NAND A ─ 30 ─ │ │ bit 0 │  │
                     └───┬──────▲───┘         │ NAND B ─ 32 ─ ├─┼───────┤  │
                         │      │ arm         │ TSPC on tap   │ │       │  │
                         │      │  (clear_n)  └──────▲────────┘ │       │  │
                     ┌───▼──────┴───────────────────┴──┐  bit0_n│       │  │
  clk, trim ────────►│ malrit_ctrl + malrit_count      │◄───────┘       │  │
                     │ sg13g2_stdcell                  ├─code[9:1]──┐   │  │
                     └─────────────────────────────────┘ latch_en   │   │  │
                                                           ┌────────▼───▼──▼─┐
                        ready valid code[9:0] over ◄───────┤ output_latch    │
                                                           │ clamps on VDD   │
                                                           └─────────────────┘
```

## Getting started

You need ngspice 45, Yosys with read_slang, Icarus Verilog 13, Python 3.11 with pip, and the
IHP SG13G2 kit. Set `PDK_ROOT` to the folder that holds `ihp-sg13g2` (the Makefile takes
`/opt/pdk` when it is unset). The project also needs the `signoff` command for its sign-off
and for the extraction of the drawn core. Only a run whose last line is `SIGNOFF PASS` is
signed off.

```
export PDK_ROOT=/opt/pdk
make setup   # the Python packages of requirements.txt
make all     # logic netlists, sizing tables, the core schematic, layout and its merged extraction
make test    # the project's tests
make demo    # searches the trim code, then converts 0.7, 0.9 and 1.1 ns at tt
```

`make demo` uses the schematic of the core. It prints each step as it starts: the trim search
takes about a CPU-minute, and the three conversions run in parallel for 3 to 5 CPU-minutes
each, after which it prints their codes. `bash .ci/run` installs what CI needs, builds
everything, runs the tests, runs `signoff run` on both configurations and prints
`signoff/pending`, the list of what is not met or not built yet, and the CPU time of the
sign-off runs.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground |
| en | in | power enable, high to run, asynchronous |
| clk | in | 200 MHz control clock |
| start, stop | in | their rising edges bound the interval; any high time of at least 0.3 ns |
| trim[7:0] | in | shrink trim from the host, sampled on `clk`; a word is loaded only from two equal samples in a row, and only while the ring is cleared |
| ready | out | high while the macro is armed and accepts a start; rises one clock after the arming |
| valid | out | high from the end of a conversion until the next start is seen |
| code[9:0] | out | pass count, held by the output latch while valid is high |
| over | out | the count saturated, the stop never came, or the ring was not at rest when the count stopped |

Every output is clamped low on VDD while `en` is low. Keep driving `trim` in power-down, as
a host register does, so that no input floats.

You may write `trim` at any time, on your own clock. The timing of a write is given below, with
T the period of `clk` (5 ns).

| Trim timing | Value | Note |
|---|---|---|
| Setup and hold at the pins | none | a sample taken while the pins change is never loaded, because a word must be seen at two rising edges of `clk` in a row |
| Least time a word must stand | 2T plus the sampling flip-flop's setup and hold | a word that changes faster is not loaded |
| Write to the fall of `ready` | at most 3T | when the macro is armed and idle |
| Write to a start at the new code | at least 4T (20 ns), and the start made while `ready` is high | a start that comes sooner, while `ready` is still high, is converted at the old code and the new one is loaded after it |

A conversion runs as follows. The control loads `trim` while it is held off, clears the ring
for two more clocks, arms the pulse latch and raises `ready` one clock later, once the latch's
enables and the ring's clear have settled, about 35 ns after `en` at the slow corner (wake
bench). You may start 0.1 ns after `ready` rises, as every chained conversion of the benches
does. A start edge sets `fired`, which releases the TSPC and the counter, and the stop edge
ends the pulse. The control sees `fired` through a 2-stage synchroniser and samples counter
bit 1 until five samples in a row agree. It also samples `ring_level`, the buffered level of
ring node n42, and sets `over` when the ring stands in its other static state, which a stop
after the pulse has filled the loop, or a die whose pulse stretches, leaves behind. The output
latch is then transparent for one clock,
`valid` rises as it closes, and one clock later the ring is cleared for three clocks. The
pins are sampled on the clock edges that leave the latch's open clock and the next one, and a
word is loaded at the end of the first clear clock only if both samples agree, so a new `trim`
reaches the ring at least two clocks (10 ns, longer than the slowest loop) before the macro is
armed again, and never while a pulse circulates. A word on the pins that differs from the held
one is also compared while the macro is armed. It drops `ready` and runs the clear again, with
the latch still armed for two clocks so that a start that raced the write is converted (at the
old code), and `ready` rises again about 45 ns after the write with the new code in the ring.
Each arming takes exactly one pulse. A stop that comes while the
macro is idle, and an input that is still high when the macro re-arms, are ignored. The stop
is accepted from the start edge on, so an interval shorter than the pulse latch's own delay
still ends the pulse and reads a code near 0, and a stop that is still high when the start
comes ends the pulse at once.

The shrink is trimmed on each die. Nineteen trim units, spread over pairs of neighbouring ring
nodes, each move a switched load from a node that stretches the pulse to one that shrinks it, so
the loop delay stays the same at every code. The control decodes `trim` into the units, binary
in bits 0 to 3 and a thermometer of 15 equal units in bits 4 to 7, and a higher code gives more
shrink. The default code 128 gives about 14 ps at tt on the nominal die. You find a
die's code with `search_trim` in `malrit/calibration.py`, which converts both references at 9
trim codes and returns the code whose resolution is nearest 14 ps. It raises `TrimError` when
no code brings the resolution inside 7 to 21 ps. The die is left at the last code converted, so
write the returned code before you use the macro. Search again when your routine calibration
gives a resolution outside 11 to 19 ps (`needs_search`), because a code found at one
temperature can drift out of the window at the other. The low edge of that band is set by the
conversion rate, because a part converts full scale at ss and -40 C in more passes as r falls,
and the rate bench converts where the r solved from its own references is at most 11 ps.

## Results

The figures below come from one run of `.ci/run` on a fresh clone of commit 97ccd12 (8 cores,
43 minutes), read from `build/signoff/malrit/report.json` and `spec/values.csv` (bench, corner).
Every transistor figure simulates the drawn core's extracted netlist (capacitance only, fingers
merged) with the other blocks on their schematics. The model simulates the ring's cells from
their schematics with the extracted core's wiring. The macro's run ended `SIGNOFF OPEN`, with
the flow rows and two rows of the rate deck open, and the core's own run ended `SIGNOFF PASS`.

| Row | Limit | Result (bench, corner) | Status |
|---|---|---|---|
| Resolution after the trim search, every corner at -40 and 85 C | 7 to 21 ps | 13.55 to 14.45 ps (ring) | met |
| Change in resolution from 1.08 to 1.32 V, code found at 1.2 V held | at most 30% | 18.0%, 15.80 and 13.27 ps (supply, tt) | met |
| Single-shot error at 0.7, 0.9 and 1.1 ns | within 1.5 LSB | 0.5, 0.5 and 0.67 LSB at tt, ss_cold and ff_hot (convert) | met |
| Conversion rate at 2 ns, ss at -40 C, at the guard band's low edge | at least 1 MS/s | 1.058 MS/s at 11.11 ps, code 115 (rate, ss_cold) | met |
| Rate deck's calibrated r at the guard band's low edge | at most 11 ps | 11.11 ps at code 115, the next code lies below the band (rate, ss_cold) | missed (pending) |
| Wake-up from enable to ready | at most 50 ns | 34.3 to 39.6 ns (wake) | met |
| Power-down current, ff at 85 C | at most 500 nA | 214 nA (leak, ff_hot) | met |
| Average power at 1 MS/s, 2 ns input | at most 0.5 mW | 0.464 mW, of which 0.124 mW logic (power, tt) | met |
| Codes rise monotonically, typical and every corner | step at least 1 | 6 to 7 (convert) | met |
| Loop delay at codes 0 and 255, every corner at -40 and 85 C | 2.6 to 6.5 ns | 2.78 to 6.44 ns (ring) | met |
| Trim range, r at code 0 and 255 | tt -56.0 and 84.0 ps, ss_cold -87.3 and 115.3 ps, ff_hot -34.7 and 62.7 ps (3.5 sigma of 12 seeds) | tt -74.7 and 98.6 ps, ss_cold -92.7 and 135.0 ps, ff_hot -63.0 and 83.2 ps, worst of both temperatures (ring) | met |
| Mean trim step | at most 2 ps | 0.57 to 1.11 ps (ring) | met |
| Landing of the trim search, corners and 12 seeds | within one mean trim step of 14 ps | 0.11 to 0.52 steps at the corners, 0.01 to 0.98 steps on the seeds (ring) | met |
| Code found at 27 C held at -40 and 85 C, and at 1.08 and 1.32 V | 7 to 21 ps | 12.49, 18.64, 15.80 and 13.27 ps (held, supply, tt) | met |
| 12 mismatch seeds after their own search | 7 to 21 ps each | 13.35 to 14.73 ps (ring, tt) | met |
| Every pass counted, Tref read alike first and chained | 0 to 1 pass, within 1 code | 0 to 1 pass, 0 codes (convert) | met |
| Late stops flagged | 0 errors | 0 at every corner (late) | met |
| Intervals of 0.05, 0.15 and 0.3 ns at trim code 200, whose offset is 0.08 to 0.17 ns, so 0.05 ns lies below it at every corner and 0.15 ns at tt and ss_cold | code at most 1.5 LSB above the line of the 0.6 and 1.2 ns references, which is taken as 0 below the offset, over low | codes 0 to 2, none above the line, no over flag, at every corner (late) | met |
| Full-scale code on the calibrated line | within 1.5 LSB | 1.33 LSB (convert, ff_hot); 1.0 LSB (power, tt); 2.0 LSB (rate, ss_cold) | missed at ss_cold (pending) |
| Sequence cases, a trim write during a conversion and one while armed | 0 errors, within 1 code | 0 errors, 1 code (sequence, tt) | met |
| RTL bench and reset test | 0 failures, 0 unknowns | 0 and 0 (logic) | met |
| Model's r against the extracted ring's at code 128, every corner | within 10% | 2.48%, 1.97% and 2.11% at tt, ss_cold and ff_hot (model) | met |
| Setup, hold and routing of the logic | no negative slack, no violation | the flow is not built | pending |
| Sigma over mean of the resolution, 12 seeds (stretch) | at most 5% | 2.75% after the search (ring, tt) | met (stretch) |
| rms code noise at full scale, estimate from `.noise` (stretch) | at most 0.5 LSB | 0.712, 0.345 and 0.501 LSB at tt, ss_cold and ff_hot (model) | missed (stretch) |
| Core area (stretch) | none | 11891 um2 (bounding box of core) | measured |

The power run converted 2 ns into 125, 1.0 LSB above the line of its references (26 and 68 for
0.6 and 1.2 ns). The rate run converted 2 ns into 153, with references of 25 and 79, and its
code 115 is the lowest whose references solve inside the guard band of 11 to 19 ps, so its r
of 11.11 ps stays above the band's low edge (doc/failures.rst). Both sign-off runs took 236
CPU-minutes by the shell's `times`, against the budget of 150, which stays pending. The
whole-macro command benches printed 180 CPU-minutes between them. In the run of commit 417c522 the
conversions that the binding rows need cost about 155 CPU-minutes on their own, and the same
decks' CPU time moves by 20 to 25% with the machine's load (doc/bench_costs.rst).

The model (`malrit/model.py`, bench `model`) sums each stage's rise and fall delays with its
own load into r, and builds the trim range, the offset, the code noise and the random shrink
from the same stage simulations. Its random shrink at code 128 is 11.5, 21.3 and 7.7 ps at tt,
ss_cold and ff_hot, against 15.90, 26.94 and 11.89 ps from the 12 seeds of `make seeds` (their r at code 128
interpolated between codes 0 and 255). It
counts each device's threshold and mobility through the delay of the edge that the device drives
and leaves out the trim loads' own mismatch. Which of these accounts for the lower figure was
not traced. Its code noise is an estimate from `.noise`, because ngspice has no periodic
noise analysis. doc/model_record.rst gives the model across temperature and its transfer curves.

## Benches

Each bench prints its figures as `name = value` and its CPU time. Decks feed every input
and the clock through 50 ohm with 50 ps edges and load each block with its next stage. The last
column gives each bench's share of the CI run of commit 97ccd12: the `cpu_minutes` that a command
bench prints over its ngspice runs, or for a deck bench the sum of ngspice's analysis time, which
is wall time on the loaded machine.

| Bench | Circuit | Figures | Corners | CPU-minutes in CI |
|---|---|---|---|---|
| ring | core, 1.6 ns pulse, trim search by r at codes 0 and 255, the interpolated code, a second code on the line through it and the end code across 14 ps, and the nearer of the two kept | resolution_ps (mean shrink over passes 2 to 8 at the found code), trim_code, trim_residual_steps (distance from 14 ps in mean trim steps), trim_low_ps, trim_high_ps, trim_step_ps, untrimmed_interpolated_ps (r at the default code 128, interpolated between codes 0 and 255, not simulated), loop_ns at codes 0 and 255 | every corner at -40 and 85 C, 12 seeds at tt | 6.9 (analysis time, 18 runs) |
| supply | core at 1.08, 1.2 and 1.32 V, the code found at 1.2 V held, r over passes 2 to 22 | resolution_change_pct, resolution_low_ps, resolution_high_ps | tt | 1.1 (analysis time) |
| held | core, the code found at 27 C held at -40 and 85 C | resolution_cold_ps, resolution_hot_ps | tt | 1.59 |
| convert | whole macro at its searched code, 0.6, 0.7 and 0.9 ns in one chain, 1.1, 1.2 and 0.6 ns in another and 2 ns alone at ff, each 0.1 ns after `ready`, an odd-count input only if no conversion ends odd, and the rises of the TSPC's buffered clock counted in every conversion | min_code_step, error_lsb, full_scale_error_lsb, odd_count_error_lsb, pass_count_error, repeat_code_error | every corner | 24.2, 21.3 and 37.1 |
| late | whole macro at code 200, stops 8 and 20 ns after the start, a plain 0.6 ns conversion, a 1.2 ns reference and intervals of 0.05, 0.15 and 0.3 ns, chained | over_errors, short_interval_excess_lsb (the largest short-interval code above the line of the 0.6 and 1.2 ns references, a point below 0 on the line taken as 0), short_interval_over_flags | every corner | 5.9, 5.7 and 6.1 |
| sequence | whole macro at code 200, start or stop held long, a late stop, inputs held high for 250 ns, a trim write during a conversion, then a write of 128 while armed and idle and two 0.6 ns conversions | code errors against plain 0.5 ns conversions and of the armed write against the next conversion, false starts | tt | 15.3 |
| rate | whole macro at the guard band's low edge: the ring search for 11 ps, Tref and 2Tref converted at its code, and the code moved by their r's difference from the ring's along the search's points; then a 2 ns conversion, Tref and 2Tref, each 0.1 ns after `ready` | rate_msps, code_error_lsb, calibrated_resolution_ps (at most 11 ps) | ss_cold | 29.1 |
| power | whole macro at its searched code, a 2 ns conversion to its re-arm and four armed clocks, the references, and the logic alone on transistors | power_mw, analog_mw, logic_mw, code_error_lsb | tt | 35.7 |
| wake | whole macro, en rising | wake_ns, rail_error_pct, ring_swing_v | every corner | 12.4 (analysis time) |
| leak | whole macro, en low | idd_na, settling_pct | ff_hot | 0.4 (analysis time) |
| logic | RTL bench and Icarus reset test, RTL and gate netlist | failures, reset_unknowns | none | no ngspice run (Icarus) |
| model | every ring stage in a window of its own (two stages before it, two after, each node with its cells and extracted wiring) at codes 128, 0 and 255; every stage at its switching point under `.noise`; one pass unrolled for the narrowest surviving pulse; and the extracted ring at code 128 | resolution_ps (the model's r), ring_resolution_ps, resolution_error_pct, first_order_ps (the two NANDs in the first-order form), loop_ns, trim_low_ps, trim_high_ps, trim_step_ps, offset_ps, shortest_counted_ps, pass_jitter_fs, code_noise_lsb (estimate from `.noise`), sigma_r_ps | every corner | 2.55, 2.90 and 2.46 |

The logic of the whole-macro benches runs in Icarus through ngspice's `d_cosim`, because a
conversion with the logic on transistors takes far longer. The synthesised gate netlist is
co-simulated, with a kit `sg13g2_buf_1` at each of the eleven boundary nets that time the
analog blocks (clk, rail_good, fired, stopped, bit0_n, ring_level in, arm, ready, valid, latch_en,
over_d out) and every bridge delay set to 20 ps. Every input net of the logic also carries the
cell pins that the synthesised netlist hangs on it, at the kit's typical Liberty capacitance
with 1 fF of wire (53.3 fF on `fired`, 28.7 fF on `bit0_n`, 51.9 fF on `clk`), which `make
logic` writes from the netlist, so the input buffers load each net on top of its real pins. The
trim pins, static while the ring runs, reach the bridge directly. The upper code bits, which
feed only the output latch's transmission gates, and the 19 selects, which drive only the
gates of the trim units' local drivers, each come from a source that follows the gated rail
behind 1.5 kohm (a buf_1 gives 1.0 kohm pulling low and 1.8 kohm pulling high at tt). The
wake and leak benches and the logic run of power use the kit's transistor netlists of the
standard cells. The power figure adds the logic run's supply current to the macro run's, so
the eleven boundary buffers of the macro run are counted as well. Every bench
simulates the drawn core's extracted netlist, with the fingers of each device merged
(`make extract`). doc/bench_costs.rst gives what each bench costs and how its cost was cut.

Records that CI cannot afford are make targets, each of which writes its results with the
commit that made them:

| Target | What it runs | Record |
|---|---|---|
| `make seeds` | the ring bench on 12 mismatch seeds at tt, ss_cold and ff_hot, each with its own search | build/seeds_CORNER.txt, the sigma of the trim range rows |
| `make crossings` | each block's shortest bench at ss 1.08 V -40 C, ff 1.08 V 85 C and ss 1.32 V -40 C | doc/crossings.rst |
| `make carry-steps` | r at both codes of every carry of the binary trim bits at ss, 1.08 V, 85 C | doc/carry_steps.rst |
| `make nand-share` | r at code 128 at tt, as designed and with both NANDs at beta 1 | doc/nand_share.rst |
| `make start-phases` | the whole macro converting 0.9 ns at four phases of the clock at ss_cold | doc/start_phases.rst |
| `make search` | `search_trim` on whole-macro conversions at tt, written as a host writes `trim`, on the nominal die and on the seed farthest from 14 ps at code 128, then 0.7, 0.9 and 1.1 ns on that seed | doc/search_record.rst |
| `make model-records` | the model bench at every corner at -40, 0, 27, 55 and 85 C, with the trim code held at 128 | doc/model_record.rst: the model against the extracted ring, the transfer curve over 2 ns in 1 ps steps, the code noise against the interval, r against temperature |

## Core layout

The ring core is drawn by `layout/core.py` in gdstk, with every transistor drawn as plain
geometry, and `make layout` writes it to `build/layout/core.gds`. The 64 stages stand in one
row in folded order (slot 2k holds stage k and slot 2k+1 holds stage 63-k), all in the same
orientation at a pitch of 2.2 um, with a dummy stage at each end. Every ring node is one
Metal2 wire of 5.78 um on one of four tracks between the NMOS and PMOS rows, so the loop
closes at the row ends without a return wire. The first arc takes the two lower tracks and the
second arc the two upper tracks, with a grounded Metal2 shield between them, because the fold
puts stage k beside stage 63-k and their coupling made the shrink per pass swing as the pulse
narrowed. NAND A stands in slot 0 and NAND B in slot 62, between their ring neighbours, and
the row is as tall as NAND A needs. The trim units, the TSPC pair and the level-tap pair sit in
bands above and below the row, each placed under the ring nodes it loads and joined to them by
a Metal3 drop. The bands above the row are drawn mirrored, so their tracks lie next to the row
as they do below it. The TSPC taps n8 and its dummy, held in reset, taps n9; both are drawn in
two rows of devices with short tracks, because long parallel tracks coupled the stage's
floating nodes and made it drop passes. The level tap on n42 drives `ring_level`, and its
dummy loads n41. The trim selects, `pulse_n`, `clear_n`, `fired`, `bit0` and `bit0_n` leave the
core on Metal4 at its bottom edge, and `vddv` and `vss` are Metal3 straps at both sides.
`ring_level` leaves at the top edge, so that its column, whose edges follow n42, crosses neither
the row nor the trim units below it.

You size a trim unit's drivers with `DRIVER_N` and `DRIVER_P`, and the script places the
bands again. `signoff run signoff/core.toml` judges the drawn core: DRC in the kit's KLayout
deck, LVS by Magic and netgen, extraction, and the ring bench on the extracted netlist at every
corner and both temperature ends. The checks simulate Magic's netlist with the fingers of each
device merged back into one device (`scripts/merge_fingers.py`), which halves the transistor
count. The core's run in the CI run of commit 97ccd12 ended `SIGNOFF PASS`:

| Figure | tt -40 / 85 C | ss_cold -40 / 85 C | ff_hot -40 / 85 C |
|---|---|---|---|
| Resolution after the trim search (ps) | 13.81 / 13.55 | 14.45 / 14.32 | 13.94 / 13.70 |
| Code found | 130 / 122 | 121 / 116 | 134 / 122 |
| r at code 0 and 255 (ps) | -74.7, 98.6 / -90.9, 127.5 | -92.7, 135.0 / -114.7, 168.0 | -63.0, 83.2 / -74.3, 109.2 |
| Loop delay at code 0 and 255 (ns) | 3.80, 3.88 / 4.38, 4.49 | 5.67, 5.78 / 6.30, 6.44 | 2.78, 2.86 / 3.30, 3.40 |

The trim units' loads are 0.34 um long, because per um of width such a load gave about four
times the shrink of one at 0.15 um while the loop load grows mostly with the width. The core
has no fixed load. On the nominal die at code 128 and tt the drawn core shrinks the pulse by
14.04 ps, and a copy of its extracted netlist with both NANDs scaled back to their neighbours'
width by 3.77 ps, so the NANDs' width ratio carries 73% of it (`make nand-share`,
doc/nand_share.rst). The rest comes from wiring that differs between neighbouring nodes, the
largest part at the TSPC's tap and its dummy (7.35 and 9.66 fF). Before the search, twelve
mismatch seeds of the core spread 15.90 ps (sigma) at tt, 26.94 ps at ss_cold and 11.89 ps at
ff_hot, r at code 128 interpolated between codes 0 and 255 (`make seeds`), and each seed's own
search brought it to 13.91 to 16.81 ps at tt, 10.88 to 14.67 ps at ss_cold and 13.24 to 15.14 ps
at ff_hot.

The core measures 150.9 by 78.8 um (11891 um2) and carries 1012 fF of extracted wiring. A ring
node without a unit carries 3.4 to 4.6 fF and a node with a trim unit 7.2 to 8.9 fF. The two
nodes of a trim unit differ by -0.49 to +0.41 fF, a fixed offset that the trim takes up, and
the level tap's nodes by 0.28 fF.

![Core layout](doc/plots/core_layout.png)

`make layout-plot` draws the plot from the GDS with `scripts/plot_layout.py`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file; `ring`, `core` and `malrit` only instantiate |
| layout/ | the gdstk script of the ring core |
| rtl/ | control, counter and trim latch in SystemVerilog |
| benches/ | ngspice decks, the held-code bench and the command benches of the whole macro |
| malrit/ | calibration and bench measurements, product code with tests in tests/ |
| scripts/ | sizing tables, logic synthesis and SPICE export, the finger merge of the extracted core, plots |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures, bench costs and sizing tables |
