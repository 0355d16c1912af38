"""Write doc/runtime.md from the run folders of a sign-off run."""
import collections
import os
import sys


# Evidence for the step control and the shorter records, from the runs that the text names, kept here
# so the file can be written anew from any sign-off run.
CHANGES = """
## Shorter records after the DC servo

With the DC servo in the channel, `make test` of commit f71bae5 took 26,820 CPU-s and 7,609 s of
wall time on this kind of host, where one channel run ran into its 40-minute time-out, against the
9,000 CPU-s budget, and a sign-off run did not finish within the 7,200 s that CI allows. A 2 ms
channel run at tt then took 98 CPU-s beside one other run, and the same record of commit 72dc2b8
took 75 CPU-s alone on the same host minutes later, where the sign-off run of 72dc2b8 had spent at
most 41 s on it. So the host ran about two times slower than on 2026-12-23, and the design's growth
since then about 30% (81 CPU-s with the servo's 82 transistors taken out). About 27 of the 38
timepoints of each clock period fall at its two edges, at about four Newton iterations each, and the
load of the 514 transistors' models takes nearly three quarters of the time. `set xtrtol` (the
truncation-error tolerance of a deck with code models), `reltol=2e-3`, `vntol=1e-5` with
`abstol=1e-11` and a 2 us maximum step changed the timepoints and iterations by under 10%, and
`bypass=1` saved a third of the CPU time but moved the output's 50 us means by up to 28 mV, so none
is set. Three records were shortened instead, each checked on the records of a sign-off run of
90d3ac8, stopped after those benches, by fitting the shorter windows on the longer records:

| bench | record before | record now | what changed | largest move of a figure |
|---|---|---|---|---|
| channel | 31.7 ms | 21.2 ms | the 100 Hz tones fitted over half a period, as the 150 Hz tones were; the low range fitted 1.5 ms after the range change, not 2 ms | gains 0.033 dB; SINAD 0.5 to 1.2 dB lower; ripple up to two times higher (0.059 mV at fast_hot); range_settle_ms 3 us |
| offset | 6.9 ms | 4.1 ms | means over 0.4 ms, two chop periods, not 1 ms; the gain from one +0.5 mV step, not from +0.5 mV to -0.5 mV | offset 0.15 uV; ripple 0.01 mV |
| startup | 3 ms | 2 ms | twice the 1000 us limit | none |

The cmrr fit keeps half a period of its 50 Hz common mode: fitted over a quarter period or a third
on the five records of a cmrr run at tt of the same netlists, the figure read 57.7 to 92.1 dB
against 81.7 to 88.9 dB over half a period. The powerup bench's segments are each half a period of
the tone already.

The sign-off run of bae96d5, with these records, took 22,559 CPU-s and 6,400 s of wall time on
the same host, still over the budget there. The plan's CPU section gives 9,927 CPU-s for the CI run
of d080373 on an idle machine, and f71bae5, with about the same simulated time, took 26,820 CPU-s
here. Scaled by that ratio, the run of bae96d5 would take about 8,350 CPU-s on an idle machine, an
estimate that no run here has measured. The channel, powerup, cmrr and offset benches hold 90% of
the time that the transient benches simulate (63.5, 58, 62.5 and 41 ms of 249 ms).

## Step control

The transient benches (channel, powerup, offset, cmrr and startup) set `.options klu chgtol=1e-13`.
Nearly every timepoint of a channel run sits at a clock edge, and most of the cost was steps
rejected by the truncation-error check on the driver cells' femtofarad nodes (4,877 rejected against
18,668 accepted in 2 ms). A charge floor of 0.1 fC cuts the rejections to about 350, and KLU's
factorisation is about 10% faster. Each bench was run at tt with and without the options on
2026-12-23, on the extracted netlist of that day (the demodulator before its held nodes were
balanced) and with the same seeds:

| bench | figure | without | with | a tenth of the margin |
|---|---|---|---|---|
| channel | gain_hi_db | 45.58 | 45.58 | 0.26 |
| channel | step_db | 11.91 | 11.91 | 0.06 |
| channel | flat_hi_db, flat_lo_db | -0.064, -0.034 | -0.063, -0.035 | 0.29 |
| channel | sinad_hi_db | 48.63 | 48.65 | 1.9 |
| channel | ripple_hi_mv | 0.577 | 0.583 | 0.04 |
| channel | power_uw | 4.274 | 4.273 | 0.27 |
| powerup | sinad_db (nominal, samples 1 and 2) | 48.63, 47.98, 52.82 | 48.65, 48.88, 52.83 | 1.9 |
| startup | settle_us | 366 | 366 | 63 |
| offset | vos_uv (samples 1 and 2) | 3.308, 1.996 | 3.289, 1.993 | 9.7 |
| offset | ripple_zero_mv (samples 1 and 2) | 0.466, 0.275 | 0.454, 0.280 | 0.05 |
| cmrr | cmrr_db (samples 1 and 2) | 100.5, 97.5 | 98.4, 97.7 | 2.8 |

The channel run fell by a factor of 2.4, and the others by the same. The cmrr fit starts 0.5 ms
after SETTLE falls. The model bench prints its own CPU time for its block simulations, its model
runs and its transistor run, which fits half a period of its 100 Hz tone from 1 ms in a 6 ms record.
On one 11 ms run at tt on 2026-12-23 the half-period fit read 45.569 dB against 45.556 dB over the
whole period, against the 1 dB that the model's agreement allows. The flow bench runs every tool on
one thread (NUM_CORES = 1)."""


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
        "Each run is one single-threaded ngspice process, or a script that runs ngspice, Icarus or the",
        "OpenROAD flow's tools one at a time on one thread. The times are wall times, from",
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
        handle.write("\n".join(lines) + "\n" + CHANGES)
    print(f"runtime: wrote {target}")


if __name__ == "__main__":
    main()
