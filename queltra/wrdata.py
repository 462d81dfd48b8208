from pathlib import Path

import numpy as np


def read_table(path, error):
    """Rows of numbers from a file that ngspice's wrdata wrote, and its first line's words where that line is a header."""
    path = Path(path)
    header, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if header is None and not rows:
                header = fields
                continue
            raise error(f"{path}:{number}: not a number in {line!r}")
        if rows and len(values) != len(rows[0]):
            raise error(f"{path}:{number}: {len(values)} columns, earlier lines have {len(rows[0])}")
        rows.append(values)

    if not rows:
        raise error(f"{path}: no data")
    return header, np.array(rows)


def increasing(time, path, error):
    """The points to keep where time goes forward.

    wrdata prints 8 digits, so two close time points can print alike; the later one is kept.
    Time that goes back is an error.
    """
    steps = np.diff(time)
    if np.any(steps < 0):
        where = int(np.argmax(steps < 0))
        raise error(f"{path}: time goes back after {time[where]:.8e} s")
    return np.append(steps > 0, True)
