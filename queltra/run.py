import os
import re
import sys
from pathlib import Path

ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(\d+)\s*$", re.MULTILINE)


def folder():
    """The run folder that signoff names, or exit."""
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("SIGNOFF_DIR is not set")
    return Path(run)


def supply():
    """The corner's supply in volts, or exit."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit(f"SIGNOFF_VDD is not a supply: {os.environ.get('SIGNOFF_VDD')!r}")


def newton_iterations(log):
    """Transient Newton iterations that ngspice's rusage printed in a run's log, which must hold exactly one count."""
    found = ITERATIONS.findall(Path(log).read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} counts of transient iterations, one expected (.option acct and rusage)")
    return int(found[0])
