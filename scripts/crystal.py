"""The bench crystal's values, read from benches/crystal.spice.

usage: python3 scripts/crystal.py MODULE   prints iverilog -P options for MODULE
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "crystal.spice")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# model parameter: crystal deck parameter
MODEL = {"R3_OHM": "xtal_r3", "L1_H": "xtal_l1", "C3_F": "xtal_c3"}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def read(path=DECK):
    """The .param lines of the deck, name: value."""
    values = {}
    with open(path) as deck:
        for line in deck:
            if not line.lower().startswith(".param"):
                continue
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line.strip(), re.I)
            if not match:
                raise ValueError(f"{path}: unreadable line: {line.strip()}")
            values[match[1].lower()] = number(match[2])
    return values


def model(path=DECK):
    """R3_OHM, L1_H and C3_F of the overtone arm."""
    values = read(path)
    missing = [name for name in MODEL.values() if name not in values]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    found = {parameter: values[name] for parameter, name in MODEL.items()}
    if min(found.values()) <= 0:
        raise ValueError(f"{path}: the overtone arm needs positive values")
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: crystal.py MODULE")
    try:
        found = model()
    except (OSError, ValueError) as error:
        sys.exit(f"crystal.py: {error}")
    print(" ".join(f"-P{sys.argv[1]}.CRYSTAL_{name}={value:.9g}" for name, value in found.items()))


if __name__ == "__main__":
    main()
