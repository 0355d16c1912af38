# Coupling between nets of an extraction

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?f?$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    number = float(match.group(1))
    return number * SCALE[match.group(2)] if match.group(2) else number


def lines(text):
    """Logical lines, with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing before it")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read(path):
    """Capacitance between every pair of nets in farads, and the set of nets named anywhere."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    pairs = defaultdict(float)
    nets = set()
    count = 0
    for line in lines(path.read_text()):
        fields = line.split()
        head = fields[0].lower()
        if head.startswith("."):
            if head == ".subckt":
                nets.update(fields[2:])
            continue

        # device terminals count as nets, so an uncoupled net is still known
        if head[0] != "c":
            nets.update(field for field in fields[1:] if "=" not in field)
            continue
        if len(fields) != 4:
            raise NetlistError(f"capacitor line with {len(fields)} fields: {line}")
        _, first, second, text = fields
        farads = value(text)
        if farads < 0:
            raise NetlistError(f"negative capacitance: {line}")
        nets.update((first, second))
        if first != second:
            pairs[frozenset((first, second))] += farads
        count += 1
    if count == 0:
        raise NetlistError(f"{path} holds no capacitor")
    return pairs, nets


def coupling(pairs, first, second):
    return pairs.get(frozenset((first, second)), 0.0)


def total(pairs, net):
    return sum(farads for pair, farads in pairs.items() if net in pair)


def main(argv=None):
    parser = argparse.ArgumentParser(description="coupling between named nets of an extracted netlist, in aF")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+", help="rows of the table")
    parser.add_argument("--to", nargs="+", help="columns of the table (default: the rows)")
    args = parser.parse_args(argv)

    try:
        pairs, nets = read(args.netlist)
    except NetlistError as error:
        print(f"coupling: error, {error}", file=sys.stderr)
        return 1
    columns = args.to or args.nets
    missing = [net for net in args.nets + columns if net not in nets]
    if missing:
        print(f"coupling: error, not in {args.netlist}: {' '.join(sorted(set(missing)))}", file=sys.stderr)
        return 1

    # print one row per net, couplings in aF and the net's whole wiring capacitance in fF
    width = max(len(net) for net in args.nets + columns + ["net"]) + 2
    print(f"coupling: {len(pairs)} net pairs from {args.netlist}")
    print("net".ljust(width) + "".join(net.rjust(width) for net in columns) + "total fF".rjust(width))
    for net in args.nets:
        cells = "".join(("-" if other == net else f"{coupling(pairs, net, other) * 1e18:.1f}").rjust(width)
                        for other in columns)
        print(net.ljust(width) + cells + f"{total(pairs, net) * 1e15:.2f}".rjust(width))
    return 0


if __name__ == "__main__":
    sys.exit(main())
