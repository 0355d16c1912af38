"""Write the performance table of doc/datasheet.md from a sign-off run's values."""
import collections
import csv
import os
import sys
import tomllib

CORNERS = ["tt", "slow_cold", "fast_hot"]
DATASHEET = "doc/datasheet.md"
START = "<!-- performance table -->"
END = "<!-- end of performance table -->"

# where each bench's figure comes from
SOURCES = {
    "channel": "transistors",
    "powerup": "transistors",
    "startup": "transistors",
    "offset": "transistors",
    "cmrr": "transistors",
    "stab": "transistors",
    "dtpa": "transistors",
    "noise": "estimate (.noise, folded)",
    "model": "model",
    "model_gain": "model",
    "flow": "flow (routed, OpenSTA)",
    "seq": "logic testbench",
    "meas": "measurement tests",
    "cmfb": "transistors, OTA alone",
    "boost": "transistors, demodulator alone",
}


def limits(paths):
    """Row name to (min, max, unit, about, stretch) from the configuration files."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""),
                                      spec.get("about", ""), spec.get("stretch", False),
                                      spec["figure"].split(".")[0])
    return rows


def bound(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    return f"<= {high:g}"


def main():
    target, label, sources = sys.argv[1], sys.argv[2], sys.argv[3:]
    if not sources:
        raise SystemExit("datasheet: give CONFIG:VALUES pairs, escalo's first")

    # rows of every configuration, and their values by corner; a mismatch run gives one a sample
    specs = {}
    values = collections.defaultdict(lambda: collections.defaultdict(list))
    netlists = collections.defaultdict(set)
    for source in sources:
        config, values_path = source.split(":")
        name = os.path.basename(config).removesuffix(".toml")
        prefix = "" if name == "escalo" else name + "."
        paths = (["signoff/escalo.limits.toml"] if name == "escalo" else []) + [config]
        specs.update({prefix + row: spec for row, spec in limits(paths).items()})
        with open(values_path) as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                values[prefix + record["row"]][corner].append(float(record["value"]))
                netlists[prefix + record["row"]].add(record["netlist"])

    lines = [
        "<!-- Written by doc/datasheet.py from the values of " + label + "; edit the generator, not this table. -->",
        "",
        "| row | about | limit | tt | slow_cold | fast_hot | unit | source | netlist (signoff's label) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, (low, high, unit, about, stretch, bench) in specs.items():
        cells = []
        for corner in CORNERS:
            found = values.get(name, {}).get(corner, [])
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g} ({len(found)} samples)")
        if not any(cells):
            cells = ["no value", "", ""]
        kind = " (stretch)" if stretch else ""
        netlist = ", ".join(sorted(netlists.get(name, []))) or "not built"
        lines.append(f"| {name}{kind} | {about} | {bound(low, high)} | " + " | ".join(cells)
                     + f" | {unit} | {SOURCES[bench]} | {netlist} |")
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"datasheet: wrote {target}")

    # the same table inside the datasheet, between its markers
    with open(DATASHEET) as handle:
        text = handle.read()
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise SystemExit(f"datasheet: {DATASHEET} needs one '{START}' line ahead of one '{END}' line")
    head, rest = text.split(START)
    tail = rest.split(END)[1]
    with open(DATASHEET, "w") as handle:
        handle.write(head + START + "\n" + "\n".join(lines) + "\n" + END + tail)
    print(f"datasheet: wrote the table into {DATASHEET}")


if __name__ == "__main__":
    main()
