"""A stand-in for signoff in the evaluate tests: it runs nothing and writes what its plan says.

The plan is the JSON file named by STAND_IN_PLAN. Each call is logged with the folder it ran in.
"""

import json
import os
from pathlib import Path
import shutil
import subprocess
import sys


def main():
    plan = json.loads(Path(os.environ["STAND_IN_PLAN"]).read_text())
    args = sys.argv[1:]
    with open(plan["log"], "a") as handle:
        threads = os.environ.get("OPENBLAS_NUM_THREADS", "unset")
        handle.write(json.dumps(args + [f"threads={threads}", "cwd=" + os.getcwd()]) + "\n")
    options = {args[i]: args[i + 1] for i in range(len(args) - 1) if args[i] in ("--out", "--to", "--corner")}
    action = args[0]

    # signoff empties its --out first; keep_out leaves what an earlier run left there
    out = Path(options["--out"])
    if out.exists() and not plan.get("keep_out"):
        shutil.rmtree(out)
    out.mkdir(parents=True, exist_ok=True)

    # CPU time spent in a child of signoff, as ngspice's is
    if plan.get("burn"):
        subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                        "while time.process_time() < end: pass"], check=True)

    step = plan.get(action, {})
    if action == "extract":
        if step.get("netlist"):
            Path(options["--to"]).mkdir(parents=True, exist_ok=True)
            shutil.copy(step["netlist"], Path(options["--to"]) / "track_hold.spice")
        return step.get("status", 0)

    benches = []
    for arg in args[2:]:
        if arg.startswith("-"):
            break
        benches.append(arg)
    corners = options["--corner"].split(",")
    lines = ["row,where,value,unit,netlist"]
    missed = False
    for bench in benches:
        for corner in corners:
            run = out / "spec" / bench / corner
            run.mkdir(parents=True, exist_ok=True)
            if step.get("netlist"):
                shutil.copy(step["netlist"], run / "cells.spice")
            figures = dict(plan["figures"][bench])
            change = plan.get("change", {}).get(corner, {})
            figures.update({row: value for row, value in change.items() if row in figures})
            for row, value in figures.items():
                if row not in plan.get("drop", []):
                    missed = missed or [row, corner] in plan.get("misses", [])
                    lines.append(f"{row},{corner},{value},,layout")
    if step.get("write", True):
        (out / "spec" / "values.csv").write_text(step.get("garble", "\n".join(lines) + "\n"))
    if step.get("garble_hex"):
        (out / "spec" / "values.csv").write_bytes(bytes.fromhex(step["garble_hex"]))
    status = step.get("status", 0)
    if status == "by_figures":
        status = 1 if missed else 0
    return status


if __name__ == "__main__":
    sys.exit(main())
