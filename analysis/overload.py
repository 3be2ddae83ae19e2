import os
import sys

from analysis.measure import MeasureError, crossings, figure, read_wrdata, value_at
from analysis.settle import judge_changes

COLUMNS = ["v(out)", "v(lowout)", "v(sw0)", "v(sw1)", "v(sw2)", "v(ready)", "v(xdut.muxo)", "v(xlow.muxo)",
           "v(vpre)", "v(lowvpre)", "v(src1)"]
OVERLOAD_TIME = 4.5e-6
GUARD = 20e-9
HIGH = 1.5
LOW = 0.1
RANGE = (0.25, 0.75)


def macros(columns):
    """The record of each macro under the names that the settle measurements use."""
    shared = {"v(ready)": columns["v(ready)"]}
    return {
        "high": {**shared, "v(out)": columns["v(out)"], "v(xdut.muxo)": columns["v(xdut.muxo)"],
                 "v(vpre)": columns["v(vpre)"]},
        "low": {**shared, "v(out)": columns["v(lowout)"], "v(xdut.muxo)": columns["v(xlow.muxo)"],
                "v(vpre)": columns["v(lowvpre)"]},
    }


def interval(time, signal, threshold, name):
    """Close and open times of a switch that closes once; one still closed opens at the end."""
    rises = crossings(time, signal, threshold, "rise")
    if len(rises) != 1:
        raise MeasureError(f"expected one connect of {name}, found {len(rises)}")
    falls = [when for when in crossings(time, signal, threshold, "fall") if when > rises[0]]
    return rises[0], falls[0] if falls else time[-1]


def change(time, columns, threshold):
    """Connect time of the change that leaves the overloaded channel, checked beyond each rail."""
    close, opened = interval(time, columns["v(sw1)"], threshold, "the overloaded channel")
    if opened - close < OVERLOAD_TIME:
        raise MeasureError(f"the overloaded channel was connected for only {(opened - close) * 1e6:.2f} us")
    middle = 0.5 * (close + opened)
    if not value_at(time, columns["v(xdut.muxo)"], middle) > HIGH:
        raise MeasureError("muxo of the first macro is not above the supply during the overload")
    if not value_at(time, columns["v(xlow.muxo)"], middle) < LOW:
        raise MeasureError("muxo of the second macro is not below the input range during the overload")
    following = [when for when in crossings(time, columns["v(sw2)"], threshold, "rise") if when > opened]
    if not following:
        raise MeasureError("no channel connects after the overload")
    return following[0]


def in_range(level):
    return RANGE[0] <= level <= RANGE[1]


def shifts(time, columns, threshold):
    """Shift of the converting channel 0 with channel 1 off beyond each rail, against every input in range.

    The first macro is the reference until its channel 1 steps above the supply. The second
    macro has an off channel below ground throughout.
    """
    start, end = interval(time, columns["v(sw0)"], threshold, "channel 0")
    steps = [when for when in crossings(time, columns["v(src1)"], HIGH, "rise") if start < when < end]
    if len(steps) != 1:
        raise MeasureError(f"expected one step of channel 1 above the supply while channel 0 converts, found {len(steps)}")
    before, after = steps[0] - GUARD, end - GUARD
    if not in_range(value_at(time, columns["v(src1)"], before)):
        raise MeasureError("channel 1 is not in range before its step")
    if not value_at(time, columns["v(src1)"], after) > HIGH:
        raise MeasureError("channel 1 is not above the supply at the end of channel 0's connect")
    reference = value_at(time, columns["v(out)"], before)
    return {
        "high": value_at(time, columns["v(out)"], after) - reference,
        "low": value_at(time, columns["v(lowout)"], before) - reference,
    }


def main(folder):
    time, columns = read_wrdata(os.path.join(folder, "overload.txt"), COLUMNS)
    threshold = 0.5 * max(columns["v(sw0)"])
    start = change(time, columns, threshold)
    judge_changes(time, {name: (record, start) for name, record in macros(columns).items()}, threshold)
    shift = shifts(time, columns, threshold)
    for name in ("high", "low"):
        figure(f"shift_{name}_mv", shift[name] * 1e3)
    figure("shift_mv", max(shift.values(), key=abs) * 1e3)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"overload: {error}")
