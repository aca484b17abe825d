#!/usr/bin/env python3
# Extracted netlist reduction

import argparse
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_KEYS = ("ad", "as", "pd", "ps")
SUMMED_KEYS = AREA_KEYS + ("w", "ng")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def fail(message):
    sys.exit(f"reduce: {message}")


def number(text, where):
    lower = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lower.endswith(suffix):
            try:
                return float(lower[: -len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(lower)
    except ValueError:
        fail(f"{where}: cannot read the value '{text}'")


def parse_device(fields, where):
    nodes, params = [], OrderedDict()
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(field)
    if not nodes:
        fail(f"{where}: instance with no model")
    return fields[0], nodes[:-1], nodes[-1], params


def read(path):
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    # Join continuation lines
    lines = []
    for number_, line in enumerate(raw, 1):
        if line.startswith("+"):
            if not lines:
                fail(f"{path}:{number_}: continuation before any line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line.rstrip()))
    return lines


def reduce(path):
    lines = read(path)
    head, tail, body = [], [], []
    groups = OrderedDict()
    counts = {"mos_in": 0, "mos_out": 0, "dummies": 0, "caps_dropped": 0}
    inside = False

    for line_no, line in lines:
        where = f"{path}:{line_no}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            (body if inside else head).append(line)
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if inside:
                fail(f"{where}: nested .subckt")
            inside = True
            head.append(line)
            continue
        if word == ".ends":
            if not inside:
                fail(f"{where}: .ends without .subckt")
            inside = False
            tail.append(line)
            continue
        if not inside:
            fail(f"{where}: line outside the subcircuit: {line}")

        if word.startswith("x"):
            name, nodes, model, params = parse_device(fields, where)

            # Drop devices whose terminals are all one net
            if len(set(nodes)) == 1:
                if model in MOS_MODELS:
                    counts["dummies"] += 1
                else:
                    counts["caps_dropped"] += 1
                continue

            if model in MOS_MODELS:
                if len(nodes) != 4:
                    fail(f"{where}: {model} needs four nodes, found {len(nodes)}")
                for key in ("w", "l"):
                    if key not in params:
                        fail(f"{where}: {model} without {key}=")
                counts["mos_in"] += 1
                drain, gate, source, bulk = nodes
                fingers = int(round(number(params.get("ng", "1"), where)))
                width = number(params["w"], where)
                rest = tuple((k, v) for k, v in params.items() if k not in SUMMED_KEYS)
                key = (model, gate, bulk, frozenset((drain, source)), round(width / fingers * 1e9), rest)
                if key not in groups:
                    groups[key] = {"name": name, "w": 0.0, "ng": 0, "area": {}, "perim": {}, "ends": (drain, source)}
                    body.append(key)
                group = groups[key]
                group["w"] += width
                group["ng"] += fingers
                for node, area, perim in ((drain, "ad", "pd"), (source, "as", "ps")):
                    group["area"][node] = group["area"].get(node, 0.0) + number(params.get(area, "0"), where)
                    group["perim"][node] = group["perim"].get(node, 0.0) + number(params.get(perim, "0"), where)
                continue

        body.append(line)

    if inside:
        fail(f"{path}: .subckt without .ends")
    if not head or not tail:
        fail(f"{path}: no subcircuit found")

    out = list(head)
    for item in body:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, _, rest = item
        drain, source = group["ends"]
        counts["mos_out"] += 1
        # A device with drain on source holds both ends' areas on one net, split evenly
        share = 2 if drain == source else 1
        params = [f"w={group['w']:.6g}", f"ng={group['ng']}",
                  f"ad={group['area'][drain] / share:.6g}", f"pd={group['perim'][drain] / share:.6g}",
                  f"as={group['area'][source] / share:.6g}", f"ps={group['perim'][source] / share:.6g}"]
        params += [f"{k}={v}" for k, v in rest]
        out.append(" ".join([group["name"], drain, gate, source, bulk, model] + params))
    out += tail
    return out, counts


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()

    out, counts = reduce(args.netlist)
    with open(args.output, "w") as handle:
        handle.write("* Generated by layout/reduce.py from " + args.netlist + "\n")
        handle.write("\n".join(out) + "\n")
    print(f"{args.output}: {counts['mos_in']} transistor fingers into {counts['mos_out']} devices, "
          f"{counts['dummies']} shorted dummies and {counts['caps_dropped']} shorted capacitors dropped")


if __name__ == "__main__":
    main()
