# Malrit

Malrit is a cyclic pulse-shrinking time-to-digital converter for the receiver of a laser
range finder. It turns the interval between a start and a stop edge, up to 2 ns, into a
10-bit pass count in steps of 7 to 21 ps. It is a hard macro in IHP SG13G2 with sg13_lv
devices, running from one 1.2 V supply (1.08 to 1.32 V) over -40 to 85 C, with a power
enable and a defined wake-up.

A set-reset latch turns the two edges into one pulse, which NAND A couples into a ring of
62 inverters and two NANDs. NAND A is 1.38 times as wide as its neighbours and NAND B
1/1.38, so the pulse loses a fixed width on every pass without any bias voltage. A TSPC
toggle flip-flop on a ring tap counts the passes until the pulse vanishes, and a 9-bit
counter on the kit's standard cells holds the upper bits. The interval is
Tin = r·code + To, where you solve the resolution r and the offset To from the codes of
two references, Tref = 0.6 ns and 2Tref = 1.2 ns, with `malrit/calibration.py`.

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
  clk ──────────────►│ malrit_ctrl + malrit_count      │◄───────┘       │  │
                     │ sg13g2_stdcell                  ├─code[9:1]──┐   │  │
                     └─────────────────────────────────┘ latch_en   │   │  │
                                                           ┌────────▼───▼──▼─┐
                        ready valid code[9:0] over ◄───────┤ output_latch    │
                                                           │ clamps on VDD   │
                                                           └─────────────────┘
```

## Getting started

You need the tools of the `chip` machine on your PATH (ngspice 45, Yosys with read_slang,
Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`) and the `signoff` command, which
the project needs for its sign-off. Only a run whose last line is `SIGNOFF PASS` is signed
off. Two commands do all the set-up on a fresh machine:

```
make demo    # installs the Python packages, builds the logic, converts 0.7, 0.9 and 1.1 ns at tt
make test    # installs the Python packages and runs the project's tests
```

`make demo` runs three whole-macro conversions in parallel (about 5 CPU-minutes each) and
prints their codes. `bash .ci/run` builds everything, runs the tests, runs
`signoff run signoff/malrit.toml` whole and prints `signoff/pending`, the list of what is
not met or not built yet.

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground |
| en | in | power enable, high to run, asynchronous |
| clk | in | 200 MHz control clock |
| start, stop | in | their rising edges bound the interval; any high time of at least 0.3 ns |
| ready | out | high while the macro is armed and accepts a start |
| valid | out | high from the end of a conversion until the next start is seen |
| code[9:0] | out | pass count, held by the output latch while valid is high |
| over | out | the count saturated or the stop never came |

Every output is clamped low on VDD while `en` is low.

A conversion runs as follows. `ready` rises about 25 ns after `en` (wake bench). A start
edge sets `fired`, which releases the TSPC and the counter, and the stop edge ends the pulse.
The control sees `fired` through a 2-stage synchroniser and samples counter bit 1 until five
samples in a row agree. The output latch is then transparent for one clock, `valid` rises as
it closes, and one clock later the ring is cleared for two clocks and the macro is armed
again. Each arming takes exactly one pulse. A stop that comes while the macro is idle, and
an input that is still high when the macro re-arms, are ignored.

## Benches

Each bench prints its figures as `name = value` and its CPU time. Decks feed every input
and the clock through 50 ohm with 50 ps edges and load each block with its next stage.

BENCH_TABLE

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file; `ring`, `core` and `malrit` only instantiate |
| rtl/ | control and counter in SystemVerilog |
| benches/ | ngspice decks and the command benches of the whole macro |
| malrit/ | calibration and bench measurements, product code with tests in tests/ |
| scripts/ | sizing tables, logic synthesis and SPICE export, plots |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures and sizing tables |
