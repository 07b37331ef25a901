"""Kit cell models for Icarus, without their specify blocks.

usage: python3 scripts/cell_models.py IN.v OUT.v

Icarus 13 stops at the kit's 'ifnone' edge-sensitive paths. The blocks carry
only zero delays and timing checks, but their $setuphold checks also drive the
cells' delayed_* inputs, so each delayed_NAME is assigned from NAME instead.
"""

import re
import sys


def convert(lines):
    out = []
    in_specify = False
    for number, line in enumerate(lines, 1):
        word = line.strip()
        if in_specify:
            if word.startswith("endspecify"):
                in_specify = False
            continue
        if word.startswith("specify"):
            in_specify = True
            continue
        out.append(line)
        match = re.fullmatch(r"wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", word)
        if match:
            for name in re.split(r"\s*,\s*", match.group(1)):
                out.append(f"\tassign {name} = {name[len('delayed_'):]};\n")
        elif "delayed_" in word and not word.startswith("//") and "(" not in word:
            raise ValueError(f"line {number}: delayed inputs not understood: {word}")
    if in_specify:
        raise ValueError("specify block not closed")
    return out


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    try:
        with open(sys.argv[1]) as file:
            lines = file.readlines()
        out = convert(lines)
    except (OSError, ValueError) as error:
        sys.exit(f"cell_models: {error}")
    if not any(line.strip().startswith("module") for line in out):
        sys.exit(f"cell_models: no module in {sys.argv[1]}")
    with open(sys.argv[2], "w") as file:
        file.writelines(out)


if __name__ == "__main__":
    main()
