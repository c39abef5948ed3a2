"""Share of the NANDs in the shrink"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from macro import spice  # noqa: E402
from malrit.measure import parse_figures  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CODE = 128
PASSES = 20
PROBE = "xcore.xring_n16"

# NAND devices of the extracted core: nets of each gate's output and stack
NANDS = {"xa": ("xring_n0", "xring_xa_m"), "xb": ("xring_n31", "xring_xb_m")}


def designed_betas():
    """beta of NAND A and B as cells/ring.spice gives them"""
    text = (ROOT / "cells/ring.spice").read_text()
    betas = {}
    for name in NANDS:
        match = re.search(rf"^{name} .* ring_nand beta=([0-9.]+)", text, re.M)
        if not match:
            sys.exit(f"nand_share: no beta for {name} in cells/ring.spice")
        betas[name] = float(match.group(1))
    return betas


def homogeneous(netlist, betas):
    """The extracted core with both NANDs scaled back to their neighbours' width"""
    lines, scaled = [], 0
    for line in netlist.splitlines():
        fields = line.split()
        for name, nets in NANDS.items():
            if fields and fields[0].startswith("X") and set(fields[1:4]) & set(nets) \
                    and "l=2e-07" in fields:
                scale = 1 / betas[name]
                fields = [scale_field(field, scale) for field in fields]
                line = " ".join(fields)
                scaled += 1
        lines.append(line)
    if scaled != 8:
        sys.exit(f"nand_share: found {scaled} NAND devices in the extracted core, expected 8")
    return "\n".join(lines) + "\n"


def scale_field(field, scale):
    key, _, value = field.partition("=")
    if key in ("w", "ad", "as", "pd", "ps") and value:
        return f"{key}={float(value) * scale:.6g}"
    return field


def deck(netlist):
    selects = [f"vsel{bit} sel_{bit} 0 {{vsup*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}"
               for bit in range(4)]
    selects += [f"vsel{unit} sel_{unit} 0 {{code >= {16 * (unit - 3)} ? vsup : 0}}" for unit in range(4, 19)]
    tstop = 13 + (PASSES + 3) * 4.6
    return "\n".join([
        "* NAND share: shrink of the core alone at code 128, tt, 27 C",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        f".include {netlist}",
        ".param vsup=1.2",
        f".param code={CODE}",
        "vvdd vddv 0 {vsup}",
        "vvss vss 0 0",
        "vclear clear_src 0 pwl(0 0 5n 0 5.05n {vsup})",
        "rclear clear_src clear_n 50",
        "vfired fired_src 0 pwl(0 0 8n 0 8.05n {vsup})",
        "rfired fired_src fired 50",
        "vpulse pulse_src 0 pwl(0 {vsup} 10n {vsup} 10.05n 0 11.65n 0 11.7n {vsup})",
        "rpulse pulse_src pulse_n 50",
        *selects,
        "xcore pulse_n clear_n fired bit0 bit0_n ring_level " + " ".join(f"sel_{u}" for u in range(19))
        + " vddv vss core",
        f".include {PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "xload0 bit0_load bit0 vddv vss sg13g2_inv_1",
        "xload1 bit0_n_load bit0_n vddv vss sg13g2_inv_1",
        "xload2 ring_level_load ring_level vddv vss sg13g2_inv_1",
        ".control",
        "set num_threads=1",
        f"save v({PROBE})",
        f"tran 20p {tstop:.0f}n 0 20p",
        f"meas tran width_a trig v({PROBE}) val=0.6 rise=2 targ v({PROBE}) val=0.6 fall=2",
        f"meas tran width_b trig v({PROBE}) val=0.6 rise={PASSES + 2} targ v({PROBE}) val=0.6 fall={PASSES + 2}",
        f"let resolution_ps = (width_a - width_b) / {PASSES} * 1e12",
        "print resolution_ps",
        ".endc",
        ".end",
    ]) + "\n"


def run(name, netlist, folder):
    """Run one deck in its own folder, return r in ps"""
    run_dir = folder / name
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text((Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    (run_dir / "core.spice").write_text(netlist)
    (run_dir / "share.sp").write_text(deck("core.spice"))
    print(f"nand_share: running {name}", flush=True)
    text, cpu = spice("share", run_dir / "share.sp", run_dir)
    return parse_figures(text, ["resolution_ps"])["resolution_ps"], cpu


def main():
    merged, report = Path(sys.argv[1]), Path(sys.argv[2])
    betas = designed_betas()
    designed = merged.read_text()

    # let the kit's .spiceinit find its OSDI models
    os.environ.update(PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    folder = ROOT / "build/share"
    with ThreadPoolExecutor(2) as pool:
        (r_designed, cpu_designed), (r_flat, cpu_flat) = pool.map(
            lambda job: run(*job, folder),
            [("designed", designed), ("beta_1", homogeneous(designed, betas))])
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    share = 100 * (r_designed - r_flat) / r_designed
    print(f"nand_share: {r_designed:.2f} ps as designed, {r_flat:.2f} ps with both NANDs at beta 1")
    designed_label = f"As designed, NAND A beta {betas['xa']:g}, NAND B beta {betas['xb']:g}"
    report.write_text(f"""NAND share of the shrink
========================

Written by ``make nand-share`` (scripts/nand_share.py) from the extracted core of commit {commit}.
Both decks are ring decks of the core alone at trim code {CODE}, tt, 1.2 V and 27 C, and give the
mean shrink of passes 2 to {PASSES + 2} of a 1.6 ns pulse at ring node n16 with a 20 ps step. The
second deck is a copy of the extracted netlist in which the eight devices of NAND A and NAND B
are scaled back to the width of their neighbours (beta 1), with their wiring unchanged.

===========================================  ==========  =======
Core                                         r (ps)      CPU (s)
===========================================  ==========  =======
{designed_label:<43}  {r_designed:<10.2f}  {cpu_designed:.0f}
{'Both NANDs at beta 1':<43}  {r_flat:<10.2f}  {cpu_flat:.0f}
===========================================  ==========  =======

The NANDs' width ratio carries {share:.0f}% of the shrink at the middle code on the nominal die.
""")
    print(f"nand_share: wrote {report}")


if __name__ == "__main__":
    main()
