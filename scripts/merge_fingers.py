"""Merge the parallel fingers of an extracted SPICE netlist into multi-finger devices.

usage: python3 scripts/merge_fingers.py IN.spice OUT.spice

Magic writes every finger of a drawn MOS as a device of its own, so the 720 um
inverter PMOS comes out as 360 devices and a transient slows down by the same
factor. Fingers with the same gate, bulk, model, length and finger width, whose
other two terminals join the same pair of nets in either order, become one
device with w and ng summed; the junction areas and perimeters are summed on
the net they sit on.

Every MOS is written with pre_layout=1, so the kit's model keeps the overlap and
fringe capacitance that it would otherwise leave to the extractor. Magic adds
less than half of it (design notes, Netlist form of the drawn devices), and
the one thing counted twice, its poly to strip fringe inside each device, errs
towards more capacitance. Every other line is copied unchanged.
"""

import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def post_layout(words):
    kept = [word for word in words if not word.lower().startswith("pre_layout=")]
    return " ".join(kept + ["pre_layout=1"])


def merge(lines):
    groups = {}
    order = []
    out = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "Xx" or len(words) < 6 or words[5] not in MOS:
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise ValueError(f"line {number}: no key=value in {word!r}")
            key, text = word.split("=", 1)
            params[key.lower()] = text
        for key in ("w", "l"):
            if key not in params:
                raise ValueError(f"line {number}: {model} without {key}")
        fingers = int(value(params.get("ng", "1")))
        width = value(params["w"]) / fingers
        if drain == source:
            out.append(post_layout(words))
            continue
        pair = tuple(sorted((drain, source)))
        key = (model, gate, bulk, pair, params["l"], round(width * 1e9))
        if key not in groups:
            groups[key] = {"name": words[0], "line": post_layout(words), "count": 0, "w": 0.0, "ng": 0,
                           "area": {}, "perimeter": {}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        group["w"] += value(params["w"])
        group["ng"] += fingers
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params.get(perimeter, "0"))

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, gate, bulk, (first, second), length, _ = item
        group = groups[item]
        if group["count"] == 1:
            text.append(group["line"])
            continue
        line = (f"{group['name']} {first} {gate} {second} {bulk} {model}"
                f" ad={group['area'][first]:.6g} pd={group['perimeter'][first]:.6g}"
                f" as={group['area'][second]:.6g} ps={group['perimeter'][second]:.6g}"
                f" w={group['w']:.6g} l={length} ng={group['ng']} pre_layout=1")
        text.append(line)
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    with open(sys.argv[1]) as source:
        lines = source.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{sys.argv[1]}: no .subckt")
    try:
        merged = merge(lines)
    except ValueError as error:
        sys.exit(f"{sys.argv[1]}: {error}")
    with open(sys.argv[2], "w") as target:
        target.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
