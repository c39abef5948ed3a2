#!/usr/bin/env python3
"""Three conversions at typical"""

import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

CELLS = ["ring_inv", "ring_nand", "trim_unit", "level_tap", "tspc_tff", "pulse_latch", "power_header", "output_latch"]
INTERVALS = [0.7e-9, 0.9e-9, 1.1e-9]


def main():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = kit / "libs.tech/ngspice/models"
    folder = ROOT / "build/demo"
    (folder / "init").mkdir(parents=True, exist_ok=True)

    # typical models, the kit's OSDI set-up and the leaf cells
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / "init/.spiceinit")
    (folder / "header.spice").write_text(
        "* typical, 1.2 V, 27 C\n"
        f".lib {models}/cornerMOSlv.lib mos_tt\n"
        f".lib {models}/cornerRES.lib res_typ\n"
        f".lib {models}/cornerCAP.lib cap_typ\n"
        ".temp 27\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text(
        "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    os.environ.update(SPICE_USERINIT_DIR=str(folder / "init"), PDK="ihp-sg13g2",
                      PDK_ROOT=str(kit.parent), SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2",
                      SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder))

    from macro import conversion, find_trim, reads, run_all

    # find the trim code on the core, then convert the three widths in parallel
    print("searching the trim code for 14 ps on the core schematic, about 1 CPU-minute", flush=True)
    trim = find_trim()
    cases = [conversion(f"t{round(t * 1e12)}ps", t, "tt") for t in INTERVALS]
    for case in cases:
        case.trim = trim
    print(f"converting 0.7, 0.9 and 1.1 ns at tt and trim code {trim}, about 5 CPU-minutes each",
          flush=True)
    for case, text, _ in run_all(cases, 3):
        code, over = reads(case, text, 1.2)[0]
        print(f"{case.name}: code {code}, over {over}")


if __name__ == "__main__":
    main()
