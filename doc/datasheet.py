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
    "servo": "transistors, servo alone with the channel's DC gain",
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


def instances(path, seen=None):
    """Subcircuit names that a deck instantiates, in itself and in the project files it includes."""
    seen = set() if seen is None else seen
    if path in seen or not os.path.exists(path):
        return set()
    seen.add(path)
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    names = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".include" and len(fields) > 1:
            names |= instances(fields[1].strip("'\""), seen)
        elif fields[0][0].lower() == "x":
            plain = [field for field in fields[1:] if "=" not in field]
            if plain:
                names.add(plain[-1].lower())
    return names


def blocks(paths, known):
    """Bench name to (extracted, schematic) blocks, from the cells and layouts of a configuration.

    A deck may include a block that its configuration does not list (a schematic around a drawn
    cell), so every name in known counts as a block too.
    """
    config = {}
    for path in paths:
        with open(path, "rb") as handle:
            loaded = tomllib.load(handle)
        for key, value in loaded.items():
            config[key] = config.get(key, []) + value if isinstance(value, list) else value
    library = config.get("library", {})
    cells = set(library.get("cells", []))
    if "layout" in library:
        drawn = set(cells)
    else:
        drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}

    found = {}
    for bench in config.get("bench", []):
        if "deck" in bench:
            used = instances(bench["deck"]) & (cells | known)
        else:
            listed = bench.get("cell", [])
            used = set([listed] if isinstance(listed, str) else listed)
        found[bench["name"]] = (sorted(used & drawn), sorted(used - drawn))
    return found


def netlist_of(extracted, schematic):
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts) or "no circuit"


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
    netlists = {}
    with open(sources[0].split(":")[0], "rb") as handle:
        known = set(tomllib.load(handle)["library"]["cells"])
    for source in sources:
        config, values_path = source.split(":")
        name = os.path.basename(config).removesuffix(".toml")
        prefix = "" if name == "escalo" else name + "."
        paths = (["signoff/escalo.limits.toml"] if name == "escalo" else []) + [config]
        rows = limits(paths)
        specs.update({prefix + row: spec for row, spec in rows.items()})

        # blocks of each row's bench, drawn ones as their extraction
        benches = blocks(paths, known)
        for row, spec in rows.items():
            netlists[prefix + row] = netlist_of(*benches[spec[5]]) if spec[5] in benches else "not built"

        with open(values_path) as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                values[prefix + record["row"]][corner].append(float(record["value"]))

    lines = [
        "<!-- Written by doc/datasheet.py; edit the generator, not this table. -->",
        "",
        f"The values come from {label}.",
        "",
        "| row | about | limit | tt | slow_cold | fast_hot | unit | source | blocks simulated |",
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
        netlist = netlists[name]
        lines.append(f"| {name}{kind} | {about} | {bound(low, high)} | " + " | ".join(cells)
                     + f" | {unit} | {SOURCES[bench]} | {netlist} |")
    with open(target, "w") as handle:
        handle.write("# Escalo performance\n\n" + "\n".join(lines) + "\n")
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
