"""Merge of parallel fingers."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
AREAS = ("ad", "as", "pd", "ps")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class MergeError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MergeError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def parse_transistor(line, number):
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or not MOS.fullmatch(fields[5]):
        return None
    params = {}
    for field in fields[6:]:
        name, sep, value = field.partition("=")
        if not sep:
            raise MergeError(f"line {number}: {field!r} is not name=value")
        params[name.lower()] = value
    for name in ("w", "l"):
        if name not in params:
            raise MergeError(f"line {number}: transistor {fields[0]} has no {name}")
    if "m" in params or "mult" in params:
        raise MergeError(f"line {number}: transistor {fields[0]} is already multiplied")
    return {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "model": fields[5], "params": params}


def merge(lines):
    """Return the netlist with each group of parallel fingers as one instance with mult and m.

    ngspice's m multiplies the whole instance, junctions included, so the areas are given per finger.
    The PDK's mult scales its mismatch by the finger count, as the schematic's multiplied devices do.
    """
    groups = {}
    order = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise MergeError(f"line {number}: continuation lines are not handled")
        device = parse_transistor(line, number)
        if device is None:
            order.append(line)
            continue
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               device["params"]["w"], device["params"]["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        totals = dict.fromkeys(AREAS, 0.0)
        for finger in fingers:
            # a finger turned round adds its source area to the drain side
            swap = finger["d"] != first["d"]
            for name in AREAS:
                source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swap else name
                try:
                    totals[name] += spice_number(finger["params"].get(source, "0"))
                except MergeError as e:
                    raise MergeError(f"transistor {finger['name']}: {name}: {e}") from None
        params = {key: value for key, value in first["params"].items() if key not in AREAS}
        text = " ".join([first["name"], first["d"], first["g"], first["s"], first["b"], first["model"]]
                        + [f"{name}={totals[name] / len(fingers):.9g}" for name in AREAS]
                        + [f"{key}={value}" for key, value in params.items()]
                        + [f"mult={len(fingers)}", f"m={len(fingers)}"])
        merged.append(text)
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yeltia.merge")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise MergeError(f"{args.netlist}: missing file")
        lines = args.netlist.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{args.netlist}: no .subckt")
        merged = merge(lines)
    except MergeError as e:
        print(f"merge: error: {e}", file=sys.stderr)
        return 1
    args.output.write_text("\n".join(merged) + "\n")
    before = sum(1 for line in lines if line[:1].upper() == "X")
    after = sum(1 for line in merged if line[:1].upper() == "X")
    print(f"merge: {before} instances into {after} in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
