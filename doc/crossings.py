"""Write doc/crossings.md from the values of a `make crossings` run."""
import collections
import csv
import os
import subprocess
import sys
import tomllib

CROSSINGS = [
    ("slow_cold_high_supply", "ss, 1.98 V, 0 C, high R and C"),
    ("fast_hot_low_supply", "ff, 1.62 V, 70 C, low R and C"),
    ("slow_low_rc", "ss, 1.62 V, 0 C, low R and C"),
    ("fast_high_rc", "ff, 1.98 V, 70 C, high R and C"),
]


def limits(paths):
    """Row name to (min, max, unit, about) from the configuration files."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("about", ""))
    return rows


def verdict(value, low, high):
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def main():
    run_folder, target = sys.argv[1], sys.argv[2]
    specs = limits(["signoff/escalo.limits.toml", "signoff/escalo.toml"])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    label = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    if len(sys.argv) > 3:
        label = sys.argv[3]
    with open("signoff/pending") as handle:
        pending = {line.split()[0].split(":")[-1] for line in handle if line.strip() and not line.startswith("#")}

    # collect every row's value at each crossing
    values = collections.defaultdict(dict)
    netlists = set()
    with open(os.path.join(run_folder, "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            corner, _, at = record["where"].partition(" ")
            name = record["row"] + (f" ({at})" if at else "")
            values[name][corner] = float(record["value"])
            netlists.add(record["netlist"])
    if not values:
        raise SystemExit("crossings: the run holds no values")

    # A noise bench from before the DC servo prints no servo share, and its figures leave it out.
    noise_logs = [os.path.join(run_folder, "spec", "noise", corner, "command.log") for corner, _ in CROSSINGS]
    noise_logs = [path for path in noise_logs if os.path.exists(path)]
    without_servo = False
    for path in noise_logs:
        with open(path) as handle:
            without_servo |= "noise: servo" not in handle.read()

    # write the table
    header = "| row | limit | " + " | ".join(name for name, _ in CROSSINGS) + " | unit |"
    lines = [
        f"<!-- Written by doc/crossings.py from `make crossings` on {label}; edit the generator. -->",
        "",
        "# Crossings",
        "",
        "The sign-off corners put slow transistors with the low supply and cold, and fast ones with the",
        "high supply and heat. The crossings below are the other combinations that the specification's",
        "ranges allow. Each block's shortest bench (stab for the OTA, dtpa for the demodulator, noise,",
        "startup for the bias and front end, powerup for the whole channel) runs once at each, on the",
        "extracted core, outside CI. Every row is judged against its own limit, and a miss is kept in",
        "the table.",
    ]
    if without_servo:
        lines[-1] += " The run below was made before the DC servo was added, so its noise figures leave out"
        lines.append("the servo's share.")
    lines += [
        "",
        "| crossing | corner |",
        "|---|---|",
    ]
    lines += [f"| {name} | {about} |" for name, about in CROSSINGS]
    lines += ["", f"The run was made on {label}. signoff labels its netlists {', '.join(sorted(netlists))}, because",
              "the front end, the followers and the drivers are schematics. The OTA and the demodulator are",
              "their extractions. A miss of a row that stands in `signoff/pending` is marked so.", "", header,
              "|---|---|" + "---|" * len(CROSSINGS) + "---|"]
    misses = []
    for name in sorted(values):
        row = name.split(" ")[0]
        low, high, unit, _ = specs[row]
        limit = f"{low:g} to {high:g}" if low is not None and high is not None else (
            f">= {low:g}" if low is not None else f"<= {high:g}")
        cells = []
        for corner, _ in CROSSINGS:
            value = values[name].get(corner)
            if value is None:
                cells.append("not run")
                continue
            status = verdict(value, low, high)
            if status == "missed":
                misses.append(f"{name} at {corner}: {value:.4g} {unit}")
            mark = " (missed, pending)" if row in pending else " (missed)"
            cells.append(f"{value:.4g}" + (mark if status == "missed" else ""))
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {unit} |")
    lines += ["", "Misses: " + ("; ".join(misses) + "." if misses else "none.")]

    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"crossings: {len(values)} rows written to {target}, {len(misses)} missed")


if __name__ == "__main__":
    main()
