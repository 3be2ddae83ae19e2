import json
import math
import os
import re
import sys

from analysis.measure import MeasureError, figure

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
RESULTS = "sky130hd/sequencer/base"
LINE = re.compile(r"(\w+) (\w+) = (\S+)")


def read_slack(path):
    """Per-corner slacks from the report that the flow's last step writes."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    slacks = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = LINE.fullmatch(line.strip())
            if not match:
                raise MeasureError(f"{path}:{number}: unparsed line")
            corner, name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value) or abs(value) > 1e6:
                raise MeasureError(f"{path}:{number}: {name} of {value} at {corner} means an unconstrained path")
            if (corner, name) in slacks:
                raise MeasureError(f"{path}:{number}: {name} at {corner} given twice")
            slacks[(corner, name)] = value
    return slacks


def worst(slacks, name, corners=CORNERS):
    missing = [corner for corner in corners if (corner, name) not in slacks]
    if missing:
        raise MeasureError(f"{name} missing at {', '.join(missing)}")
    return min(slacks[(corner, name)] for corner in corners)


def read_route(path):
    """Detailed-route DRC errors and antenna violations from the route step's metrics."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasureError(f"{path}: {key} missing or not a count")
        counts[key] = value
    return counts["detailedroute__route__drc_errors"], counts["detailedroute__antenna__violating__nets"]


def main(folder):
    slacks = read_slack(os.path.join(folder, "reports", RESULTS, "corner_slack.rpt"))
    drc, antenna = read_route(os.path.join(folder, "logs", RESULTS, "5_2_route.json"))
    for name in SLACKS:
        figure(name, worst(slacks, name))
        for corner in CORNERS:
            figure(name.replace("_ns", f"_{corner}_ns"), slacks[(corner, name)])
    figure("route_drc_errors", drc)
    figure("antenna_nets", antenna)
    figure("route_violations", drc + antenna)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/flow")
    except MeasureError as error:
        sys.exit(f"flow: {error}")
