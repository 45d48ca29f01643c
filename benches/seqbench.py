#!/usr/bin/env python3
"""seq in Icarus: the testbench around the negpump model, and the reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def fail(message):
    print(f"seqbench: {message}", file=sys.stderr)
    sys.exit(1)


def simulate(name, sources, work, figures):
    binary = work / f"{name}.vvp"
    print(f"seqbench: iverilog {name}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in sources],
                          capture_output=True, text=True)
    if done.returncode:
        fail(f"{name}: iverilog exit {done.returncode}: {done.stderr.strip()}")
    try:
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        fail(f"{name}: time-out")
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("FAIL") or line.startswith("seq_reset:"):
            print(line)
    if run.returncode:
        fail(f"{name}: vvp exit {run.returncode}")
    values = []
    for figure in figures:
        found = re.findall(rf"^{figure} = (\d+)$", run.stdout, re.M)
        if len(found) != 1:
            fail(f"{name}: no single '{figure} =' line")
        values.append(int(found[0]))
    return values


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"missing tool: {tool}")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seqbench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    failures, pdown = simulate("seqbench", ["benches/seqbench.sv", "model/negpump.sv", "rtl/seq.sv"], work,
                               ["failures", "pdown_par_faults"])
    unknown, = simulate("seq_reset", ["benches/seq_reset.sv", "rtl/seq.sv"], work, ["unknown_outputs"])
    print(f"failures = {failures}")
    print(f"pdown_par_faults = {pdown}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
