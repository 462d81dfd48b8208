"""Runs one of the project's bench decks at tt with some of its cells swapped for stand-ins."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def _kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise RuntimeError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root) / "ihp-sg13g2"


def _header(kit, vdd):
    models = kit / "libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ", ".option seed=1 reltol=1e-3 klu", ".temp 25",
             f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(deck, folder, stand_ins, vdd=1.2):
    """Figures printed as 'name = value' by a bench deck whose own cell includes give way to stand_ins."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    kit = _kit()
    osdi = kit / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))

    title, *body = (ROOT / deck).read_text().splitlines()
    kept = []
    for line in body:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip()
            if target == "sg13g2_stdcell.spice":
                kept.append(f".include {kit / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}")
                continue
            if "build/netlist/" in target or "netlist/queltra_array" in target:
                continue
        kept.append(line)
    includes = [f".include {ROOT / 'tests/cases' / name}" for name in stand_ins]
    netlist = [title, _header(kit, vdd)] + includes + kept
    (folder / "run.sp").write_text("\n".join(netlist) + "\n")

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures
