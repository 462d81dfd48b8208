"""The trim-search engine in Icarus, against a behavioural macro whose reads fail bit by bit."""

import dataclasses
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ENGINE = ROOT / "rtl/queltra_trim.sv"
MACRO = ROOT / "benches/queltra_behav.sv"
SEARCH = ROOT / "benches/trim_search.sv"

CODES = 8
READS_PER_CODE = 32
BITS_PER_CODE = READS_PER_CODE * 16
OUTCOMES = ("guarded", "unguarded", "rejected")
SEED_LIMIT = 1 << 64


class EngineError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Search:
    code: int
    outcome: str
    errors: tuple  # bits read wrong at each code tried, from code 0


def _run(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise EngineError(f"{name} is not on PATH")
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise EngineError(f"{name} exited with {result.returncode}: {' / '.join(tail)} (see {log})")
    return result.stdout


def icarus(sources, top, folder, plusargs=()):
    """Compiles the sources for top with iverilog and runs it in vvp inside folder; returns vvp's output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    _run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *(str(s) for s in sources)], folder, "iverilog")
    if not image.is_file():
        raise EngineError(f"iverilog wrote no {image}")
    return _run(["vvp", "-n", str(image), *plusargs], folder, "vvp")


def _figure(text, name):
    found = re.findall(rf"^{name} =(.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise EngineError(f"{len(found)} lines of {name} in the search's output")
    return found[0].strip()


def parse(text):
    """The search's result from the output of trim_search, checked for consistency."""
    try:
        code = int(_figure(text, "code"))
        outcome = int(_figure(text, "outcome"))
        errors = tuple(int(word) for word in _figure(text, "errors").split())
    except ValueError as error:
        raise EngineError(f"garbled search output: {error}")

    if not 0 <= code < CODES or not 0 <= outcome < len(OUTCOMES):
        raise EngineError(f"code {code} or outcome {outcome} out of range")
    if not 1 <= len(errors) <= CODES or any(not 0 <= e <= BITS_PER_CODE for e in errors):
        raise EngineError(f"errors {errors} do not fit {CODES} codes of {BITS_PER_CODE} bits")

    # the codes tried must end at the first clean one, and the result must follow from it
    clean = [tried for tried, count in enumerate(errors) if count == 0]
    if clean and clean != [len(errors) - 1]:
        raise EngineError(f"codes tried past the first clean one: errors {errors}")
    if clean:
        first = clean[0]
        expected = (min(first + 1, CODES - 1), "guarded" if first < CODES - 1 else "unguarded")
    elif len(errors) == CODES:
        expected = (CODES - 1, "rejected")
    else:
        raise EngineError(f"search stopped with errors at every code tried: {errors}")
    if (code, OUTCOMES[outcome]) != expected:
        raise EngineError(f"code {code} {OUTCOMES[outcome]} does not follow from errors {errors}")
    return Search(code, OUTCOMES[outcome], errors)


def search(probabilities, seed, folder):
    """Runs one trim search in folder, where each read bit fails with probabilities[code]."""
    probabilities = [float(p) for p in probabilities]
    if len(probabilities) != CODES:
        raise ValueError(f"{len(probabilities)} probabilities, one for each of {CODES} codes needed")
    if any(not math.isfinite(p) or not 0 <= p <= 1 for p in probabilities):
        raise ValueError(f"probabilities out of [0, 1]: {probabilities}")
    if not isinstance(seed, int) or not 0 <= seed < SEED_LIMIT:
        raise ValueError(f"seed {seed!r} is not a 64-bit unsigned integer")

    plusargs = [f"+seed={seed}"] + [f"+p_bit{code}={p!r}" for code, p in enumerate(probabilities)]
    return parse(icarus([SEARCH, MACRO, ENGINE], "trim_search", folder, plusargs))
