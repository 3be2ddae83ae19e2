import os
import sys

from analysis.measure import MeasureError, crossings, figure, read_wrdata, settling_time, value_at

TOLERANCE = 0.24e-3
FINAL_DELAY = 2e-6
BEFORE_CONNECT = 0.5e-9
COLUMNS = ["v(out)", "v(sw0)", "v(sw1)", "v(ready)", "v(xdut.muxo)", "v(vpre)", "v(clk)", "v(pre)"]


def connects(time, columns, threshold):
    """Connect times of the full-range changes: channel 1 in, then channel 0 back."""
    up = crossings(time, columns["v(sw1)"], threshold, "rise")
    down = crossings(time, columns["v(sw0)"], threshold, "rise")
    if len(up) != 1 or len(down) != 2:
        raise MeasureError(f"expected one connect of channel 1 and two of channel 0, found {len(up)} and {len(down)}")
    return {"up": up[0], "down": down[1]}


def ready_error(time, columns, start, threshold):
    """Distance of out from its value FINAL_DELAY after connect, as ready first rises after connect."""
    rises = [when for when in crossings(time, columns["v(ready)"], threshold, "rise") if when > start]
    if not rises or rises[0] > start + FINAL_DELAY:
        raise MeasureError(f"ready does not rise within {FINAL_DELAY:g} s of the connect at {start:g} s")
    final = value_at(time, columns["v(out)"], start + FINAL_DELAY)
    return abs(value_at(time, columns["v(out)"], rises[0]) - final)


def precharge_error(time, columns, start):
    """muxo - vpre just before connect."""
    when = start - BEFORE_CONNECT
    return value_at(time, columns["v(xdut.muxo)"], when) - value_at(time, columns["v(vpre)"], when)


def judge_changes(time, changes, threshold):
    """Settling, ready error and precharge error of each change {name: (record, connect)}, then the worst."""
    settling = {}
    ready = {}
    precharge = {}
    for name, (record, start) in changes.items():
        settling[name] = settling_time(time, record["v(out)"], start, start + FINAL_DELAY, TOLERANCE)
        ready[name] = ready_error(time, record, start, threshold)
        precharge[name] = precharge_error(time, record, start)
        figure(f"settling_{name}_ns", settling[name] * 1e9)
        figure(f"ready_error_{name}_mv", ready[name] * 1e3)
        figure(f"precharge_error_{name}_mv", precharge[name] * 1e3)
    figure("settling_ns", max(settling.values()) * 1e9)
    figure("ready_error_mv", max(ready.values()) * 1e3)
    figure("precharge_error_mv", max(precharge.values(), key=abs) * 1e3)


def main(folder):
    time, columns = read_wrdata(os.path.join(folder, "settle.txt"), COLUMNS)
    threshold = 0.5 * max(columns["v(sw0)"])
    changes = {name: (columns, start) for name, start in connects(time, columns, threshold).items()}
    judge_changes(time, changes, threshold)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"settle: {error}")
