import json
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
DESIGN = "queltra_trim"
PLATFORM = "ihp-sg13g2"


class FlowError(Exception):
    pass


def metric(logs, stage, name):
    path = logs / f"{stage}.json"
    try:
        value = json.loads(path.read_text())[name]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no {name} in {path}: {error}")
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{name} in {path} is not a number: {value!r}")
    return value


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME does not hold the flow's Makefile: {flow_home!r}")
    if shutil.which("make") is None:
        raise FlowError("make is not on PATH")

    # a stale result from an earlier run must not stand in for this one
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish"]
    log = work / "flow.log"
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-5:]
        raise FlowError(f"make exited with {status.returncode}: {' / '.join(tail)} (see {log})")


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/trim_flow"
    work = work.resolve()
    try:
        run_flow(work)
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        setup = metric(logs, "6_report", "finish__timing__setup__ws")
        hold = metric(logs, "6_report", "finish__timing__hold__ws")
        drc = metric(logs, "5_2_route", "detailedroute__route__drc_errors")
        antenna = metric(logs, "5_2_route", "detailedroute__antenna__violating__nets")
        cells = metric(logs, "6_report", "finish__design__instance__count__stdcell")
    except FlowError as error:
        sys.exit(f"trim_flow: {error}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{cells} cells; {drc} router DRC violations and {antenna} antenna nets; "
          f"flow CPU time {(used.ru_utime + used.ru_stime) / 60:.1f} min; reports in {work}", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + antenna}")


if __name__ == "__main__":
    main()
