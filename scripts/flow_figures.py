"""Figures of the ready logic's flow run, for the flow bench.

usage: python3 scripts/flow_figures.py WORK_HOME
"""

import json
import math
import os
import sys

DESIGN = os.path.join("ihp-sg13g2", "celxo_ready", "base")
TIMED = ("slow", "fast")
POWERED = ("slow", "fast", "hot")
ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
CORNER_KEYS = (
    "supply_v", "setup_slack_ns", "hold_slack_ns",
    "slew_violations", "capacitance_violations", "fanout_violations",
    "total_power_w", "leakage_power_w",
)


def route_violations(path):
    with open(path) as file:
        metrics = json.load(file)
    total = 0
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise ValueError(f"{path}: no {key}")
        count = metrics[key]
        if not isinstance(count, int) or count < 0:
            raise ValueError(f"{path}: {key} is {count!r}")
        total += count
    return total


def corner_report(path, corner):
    values = {}
    with open(path) as file:
        lines = [line.split() for line in file if line.strip()]
    if not lines or lines[0] != ["corner", corner]:
        raise ValueError(f"{path}: not the report of corner {corner}")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != 2 or words[0] not in CORNER_KEYS or words[0] in values:
            raise ValueError(f"{path}: line {number} not understood: {' '.join(words)}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ValueError(f"{path}: line {number} has no number: {' '.join(words)}") from None
        if not math.isfinite(values[words[0]]):
            raise ValueError(f"{path}: line {number} is not finite: {' '.join(words)}")
    missing = [key for key in CORNER_KEYS if key not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if values["supply_v"] <= 0:
        raise ValueError(f"{path}: supply of {values['supply_v']} V")
    return values


def figures(work):
    route = os.path.join(work, "logs", DESIGN, "5_2_route.json")
    violations = route_violations(route)
    corners = {}
    for corner in POWERED:
        corners[corner] = corner_report(
            os.path.join(work, "reports", DESIGN, f"celxo_ready_{corner}.rpt"), corner)
    for corner in TIMED:
        values = corners[corner]
        violations += int(values["slew_violations"] + values["capacitance_violations"]
                          + values["fanout_violations"])

    result = {"violations": violations}
    for corner in TIMED:
        values = corners[corner]
        result[f"slack_{corner}_ns"] = min(values["setup_slack_ns"], values["hold_slack_ns"])
    result["power_ua"] = max(1e6 * values["total_power_w"] / values["supply_v"]
                             for values in corners.values())
    result["leakage_na"] = max(1e9 * values["leakage_power_w"] / values["supply_v"]
                               for values in corners.values())
    return result


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    try:
        result = figures(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"flow_figures: {error}")
    print(f"violations = {result['violations']}")
    for corner in TIMED:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}")
    print(f"power_ua = {result['power_ua']:.1f}")
    print(f"leakage_na = {result['leakage_na']:.1f}")


if __name__ == "__main__":
    main()
