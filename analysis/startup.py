import os
import sys

import numpy as np

from analysis.measure import MeasureError, crossings, figure, read_wrdata, value_at

WINDOW = 20e-6
AVERAGE = 1e-6
BAND = 0.05
MINIMUM = 1e-6
LOW_SUPPLY = 1.62
SETTLED = 1e-5

# supply, enable (none where it is tied to the supply) and output current of each case
CASES = {
    "enable": ("v(vdd_en)", "v(en_en)", "i(vload_en)"),
    "ramp_100us": ("v(vdd_fast)", None, "i(vload_fast)"),
    "ramp_10ms": ("v(vdd_slow)", None, "i(vload_slow)"),
    "brownout": ("v(vdd_brown)", None, "i(vload_brown)"),
}


def supply_settled(time, supply):
    """First time from which the supply stays at its final value."""
    final = supply[-1]
    if not final > 0:
        raise MeasureError("supply does not end above zero")
    away = np.nonzero(np.abs(supply - final) > SETTLED * final)[0]
    if len(away) == 0:
        return float(time[0])
    if away[-1] + 1 >= len(time):
        raise MeasureError("supply still moving at the end of the record")
    return float(time[away[-1] + 1])


def event(time, supply, enable=None):
    """Start of the measurement: the supply at its final value and the enable risen, whichever is later."""
    start = supply_settled(time, supply)
    if enable is not None:
        rises = crossings(time, enable, 0.5 * supply[-1], "rise")
        if not rises:
            raise MeasureError("enable never rises")
        start = max(start, rises[-1])
    return start


def window_mean(time, signal, begin, end):
    if begin < time[0] or end > time[-1] or end <= begin:
        raise MeasureError(f"averaging window {begin:g} to {end:g} outside the record")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (end - begin))


def start_time(time, current, start, window, final):
    """Time from start until current stays within the band around final and above the minimum."""
    end = start + window
    if end > time[-1]:
        raise MeasureError(f"record ends at {time[-1]:g}, before the window closes at {end:g}")
    low = max((1 - BAND) * final, MINIMUM)
    high = (1 + BAND) * final
    inside = (time >= start) & (time <= end)
    indices = np.nonzero(inside)[0]
    if len(indices) < 2:
        raise MeasureError("fewer than two points in the window")
    outside = indices[(current[indices] < low) | (current[indices] > high)]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == indices[-1] or low > high:
        return window
    # interpolate the last entry into the band
    edge = low if current[last] < low else high
    t0, t1 = time[last], time[last + 1]
    i0, i1 = current[last], current[last + 1]
    crossing = t0 + (edge - i0) * (t1 - t0) / (i1 - i0) if i1 != i0 else t1
    return min(max(crossing, start), end) - start


def current_at_level(time, supply, current, level=LOW_SUPPLY):
    """Output current as the supply last rises through level, or to its final value if that is lower."""
    threshold = min(level, supply[-1] * (1 - SETTLED))
    rises = crossings(time, supply, threshold, "rise")
    if not rises:
        raise MeasureError(f"supply never rises through {threshold:g} V")
    return value_at(time, current, rises[-1])


def measure(time, supply, enable, current):
    start = event(time, supply, enable)
    final = window_mean(time, current, start + WINDOW - AVERAGE, start + WINDOW)
    result = {"start": start_time(time, current, start, WINDOW, final), "final": final}
    if enable is None:
        result["low_supply"] = current_at_level(time, supply, current)
    return result


def main(folder):
    names = [name for case in CASES.values() for name in case if name is not None]
    time, columns = read_wrdata(os.path.join(folder, "startup.txt"), names)
    results = {}
    for case, (supply, enable, current) in CASES.items():
        results[case] = measure(time, columns[supply], None if enable is None else columns[enable],
                                columns[current])
    for case, result in results.items():
        figure(f"start_{case}_us", result["start"] * 1e6)
        figure(f"bias_{case}_ua", result["final"] * 1e6)
        if "low_supply" in result:
            figure(f"low_supply_{case}_ua", result["low_supply"] * 1e6)
    for result in results.values():
        figure("start_us", result["start"] * 1e6)
        figure("bias_ua", result["final"] * 1e6)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"startup: {error}")
