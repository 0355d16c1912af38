"""Write doc/runtime.md from the run folders of a sign-off run."""
import collections
import os
import sys


def run_seconds(folder):
    """Seconds from a run's netlist to its last log, or None for a folder without both."""
    start = os.path.join(folder, "cells.spice")
    logs = [os.path.join(folder, name) for name in ("post.log", "run.log", "command.log")]
    logs = [path for path in logs if os.path.exists(path)]
    if not os.path.exists(start) or not logs:
        return None
    return max(os.path.getmtime(path) for path in logs) - os.path.getmtime(start)


def main():
    spec_dir, target, label = sys.argv[1], sys.argv[2], sys.argv[3]
    table = collections.defaultdict(list)
    for bench in sorted(os.listdir(spec_dir)):
        bench_dir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bench_dir):
            continue
        for run in sorted(os.listdir(bench_dir)):
            seconds = run_seconds(os.path.join(bench_dir, run))
            if seconds is None:
                raise SystemExit(f"runtime: {bench}/{run} has no complete logs")
            table[bench].append((run, seconds))
            print(f"runtime: {bench} {run} {seconds:.0f} s")

    lines = [
        "# Bench run times",
        "",
        f"This file is written by `doc/runtime.py` from the run folders of {label}.",
        "Each run is one single-threaded ngspice (or Python) process. The times are wall times, from",
        "the run's netlist to its last log, taken while the sign-off run shared the machine's cores",
        "among its runs, so they bound each run's CPU time from above. Mismatch samples and corners",
        "are given as a range.",
        "",
        "| bench | runs | seconds a run |",
        "|---|---|---|",
    ]
    for bench, runs in table.items():
        times = [seconds for _, seconds in runs]
        names = ", ".join(sorted({run.split("_sample_")[0] for run, _ in runs}))
        low, high = f"{min(times):.0f}", f"{max(times):.0f}"
        span = low if low == high else f"{low} to {high}"
        lines.append(f"| {bench} | {len(runs)} ({names}) | {span} |")
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"runtime: wrote {target}")


if __name__ == "__main__":
    main()
