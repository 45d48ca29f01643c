#!/usr/bin/env python3
"""Run time of each bench in a signoff run, from the times of its run folders' files.

A run's time is taken from the deck being written (run.sp) to the last line of its log (run.log).
"""
import os
import sys
from collections import defaultdict


def run_times(spec_folder):
    times = defaultdict(list)
    for folder, _, files in os.walk(spec_folder):
        if "run.sp" in files and "run.log" in files:
            start = os.path.getmtime(os.path.join(folder, "run.sp"))
            end = os.path.getmtime(os.path.join(folder, "run.log"))
            bench = os.path.relpath(folder, spec_folder).split(os.sep)[0]
            times[bench].append(max(end - start, 0.0))
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME/spec", file=sys.stderr)
        return 2
    times = run_times(argv[1])
    if not times:
        print(f"bench_times: no run folder under {argv[1]}", file=sys.stderr)
        return 1
    every = [t for runs in times.values() for t in runs]
    print(f"{'bench':16s} {'runs':>5s} {'mean min':>9s} {'max min':>8s}")
    for bench in sorted(times):
        runs = times[bench]
        print(f"{bench:16s} {len(runs):5d} {sum(runs) / len(runs) / 60:9.2f} {max(runs) / 60:8.2f}")
    print(f"{'all':16s} {len(every):5d} {sum(every) / len(every) / 60:9.2f} {max(every) / 60:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
