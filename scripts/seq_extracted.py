#!/usr/bin/env python3
"""The sequencer's block bench with its kit cells from their extracted layout, by hand.

usage: seq_extracted.py RUN_FOLDER OUT_FOLDER
RUN_FOLDER is a `signoff sim ... seq` run folder (its run.sp and cells.spice). signoff simulates the kit's cells
from the kit's SPICE, which has no junction areas; this reruns the same deck with each kit cell's netlist from
`signoff extract` (build/extracted) included first, so that it takes the place of the kit's, and prints the
bench's figures and those of meas/soa.py.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = os.path.abspath(argv[1]), os.path.abspath(argv[2])
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(run, "run.sp")) as deck:
        lines = deck.read().splitlines()
    with open(os.path.join(run, "cells.spice")) as cells:
        kit = sorted(set(re.findall(r"^\.subckt (sky130_fd_sc_hd__\w+)", cells.read(), flags=re.M)))
    if not kit:
        print("seq_extracted: no kit cells in the run", file=sys.stderr)
        return 1
    includes = []
    for cell in kit:
        path = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
        if not os.path.exists(path):
            print(f"seq_extracted: {path} is missing (run signoff extract first)", file=sys.stderr)
            return 1
        includes.append(f".include {path}")
    print(f"seq_extracted: {len(kit)} kit cells from their extracted layout")
    with open(os.path.join(out, "run.sp"), "w") as deck:
        deck.write("\n".join(lines[:1] + includes + [".save all"] + lines[1:]) + "\n")
    shutil.copy(os.path.join(run, "cells.spice"), out)
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(run, "..", "..", "..", "spice"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, capture_output=True, text=True)
    with open(os.path.join(out, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"seq_extracted: ngspice failed, see {out}/run.log", file=sys.stderr)
        return 1
    for line in result.stdout.splitlines():
        if re.match(r"^\w+\s+=\s+\S", line):
            print(line)
    post = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "soa.py"), "--dir", out],
                          capture_output=True, text=True)
    print(post.stdout + post.stderr, end="")
    return post.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
