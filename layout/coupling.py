#!/usr/bin/env python3
# Clock coupling balance

import argparse
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CouplingError(Exception):
    pass


def value(text, where):
    lower = text.lower()
    scale = 1.0
    if lower[-1:] in SCALE:
        scale = SCALE[lower[-1]]
        lower = lower[:-1]
    try:
        return float(lower) * scale
    except ValueError:
        raise CouplingError(f"{where}: cannot read the capacitance '{text}'") from None


def lines(path):
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise CouplingError(f"cannot read {path}: {error.strerror}") from None
    if not raw:
        raise CouplingError(f"{path} is empty")

    # Join continuation lines, keeping the number of the first
    joined = []
    for number, line in enumerate(raw, 1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            joined.append((number, stripped))
    return joined


def read(path):
    """Capacitance between each pair of nets, summed over every capacitor, and the set of nets."""
    couplings = {}
    nets = set()
    for number, line in lines(path):
        fields = line.split()
        where = f"{path}:{number}"
        head = fields[0].lower()
        if head.startswith(".subckt"):
            nets.update(name.lower() for name in fields[2:] if "=" not in name)
            continue
        if head.startswith(".") or head.startswith("$"):
            continue

        # Take the nodes of devices, stopping at the model name or the first parameter
        if head.startswith("c"):
            if len(fields) < 4 or "=" in fields[1] or "=" in fields[2]:
                raise CouplingError(f"{where}: capacitor without two nodes and a value: '{line}'")
            first, second = fields[1].lower(), fields[2].lower()
            farads = value(fields[3], where)
            nets.update((first, second))
            if first != second:
                key = frozenset((first, second))
                couplings[key] = couplings.get(key, 0.0) + farads
        else:
            nodes = [field for field in fields[1:] if "=" not in field]
            nets.update(node.lower() for node in nodes[:-1])
    return couplings, nets


def check(path, pairs, victims):
    couplings, nets = read(path)
    for name in [net for pair in pairs for net in pair] + list(victims):
        if name.lower() not in nets:
            raise CouplingError(f"net {name} is not in {path}")

    rows = []
    for first, second in pairs:
        for victim in victims:
            one = couplings.get(frozenset((first.lower(), victim.lower())), 0.0) * 1e15
            two = couplings.get(frozenset((second.lower(), victim.lower())), 0.0) * 1e15
            rows.append((first, second, victim, one, two, abs(one - two)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the coupling of complementary clocks onto victim nets")
    parser.add_argument("netlist")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("CLOCK", "CLOCKB"), required=True,
                        help="complementary aggressor nets, repeatable")
    parser.add_argument("--victims", nargs="+", required=True)
    parser.add_argument("--bound", type=float, default=0.5, help="largest difference, fF")
    args = parser.parse_args(argv)

    try:
        rows = check(args.netlist, args.pair, args.victims)
    except CouplingError as error:
        print(f"coupling: FAIL: {error}", file=sys.stderr)
        return 1

    print(f"coupling: {args.netlist}, bound {args.bound:.2f} fF")
    print(f"{'victim':10s} {'from':6s} {'fF':>8s} {'from':6s} {'fF':>8s} {'difference':>10s}")
    over = []
    for first, second, victim, one, two, difference in rows:
        flag = "over" if difference > args.bound else "ok"
        print(f"{victim:10s} {first:6s} {one:8.3f} {second:6s} {two:8.3f} {difference:10.3f}  {flag}")
        if difference > args.bound:
            over.append(f"{victim} ({first} {one:.2f} fF, {second} {two:.2f} fF)")
    if over:
        print(f"coupling: FAIL: difference over {args.bound:.2f} fF on " + ", ".join(over), file=sys.stderr)
        return 1
    print(f"coupling: every difference within {args.bound:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
