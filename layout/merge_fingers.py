#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py  parallel fingers of an extracted netlist as one device
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words):
    values = {}
    for word in words:
        name, _, value = word.partition("=")
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MergeError(f"parameter {word} is not a plain number") from None
    return values


def shorted_capacitor(words):
    if len(words) < 3 or words[1] != words[2]:
        return False
    name = words[0].lower()
    return name.startswith("c") or (name.startswith("x") and len(words) > 3 and bool(CAPACITOR.match(words[3])))


def merge(text):
    """The netlist with MOSFETs of equal model, length and terminals joined.

    Drain and source may be swapped between fingers. Widths, areas and
    perimeters add up, which is exact for a capacitance-only extraction.
    Capacitors with both plates on one net (the tied dummies) are dropped.
    """
    lines = logical_lines(text)
    groups = {}
    order = []
    for index, line in enumerate(lines):
        words = line.split()
        if shorted_capacitor(words):
            continue
        model_at = next((position for position, word in enumerate(words) if MOSFET.match(word)), None)
        if not words or not words[0].lower().startswith("x") or model_at != 5:
            order.append(("line", line))
            continue
        drain, gate, source, body = words[1:5]
        values = parameters(words[6:])
        if "w" not in values or "l" not in values:
            raise MergeError(f"{words[0]} has no w or l")
        if set(values) - set(SUMMED) - {"l"}:
            raise MergeError(f"{words[0]} has parameters that cannot be summed")
        key = (words[5], round(values["l"], 6), gate, body, tuple(sorted((drain, source))))
        if key in groups:
            kept = groups[key]
            if drain != source and drain == kept["nets"][2]:
                values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
                values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
            for name in SUMMED:
                kept["values"][name] = kept["values"].get(name, 0.0) + values.get(name, 0.0)
            kept["count"] += 1
        else:
            groups[key] = {"name": words[0], "nets": words[1:5], "model": words[5],
                           "values": values, "count": 1}
            order.append(("device", key))
    result = []
    for kind, item in order:
        if kind == "line":
            result.append(item)
            continue
        device = groups[item]
        values = " ".join(f"{name}={device['values'][name]:.6g}"
                          for name in ("ad", "pd", "as", "ps", "w", "l") if name in device["values"])
        result.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} {values}")
    return "\n".join(result) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        text = Path(argv[0]).read_text()
        Path(argv[1]).write_text(merge(text))
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
