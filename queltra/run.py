import os
import sys
from pathlib import Path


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
