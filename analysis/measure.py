import math
import os

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise MeasureError(f"{path}: columns {header[1:]}, expected {names}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time not monotonic or values not finite")
    return time, {name: data[:, index + 1] for index, name in enumerate(names)}


def crossings(time, signal, threshold, direction):
    """Times at which signal crosses threshold, rising or falling, by linear interpolation."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown edge direction {direction!r}")
    above = signal > threshold
    if direction == "rise":
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    result = []
    for index in indices:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        result.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return result


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} outside the record {time[0]:g} to {time[-1]:g}")
    return float(np.interp(when, time, signal))


def quantise(voltage, lsb=0.5 / 1024, origin=0.25):
    """Ideal unclipped quantiser: code k covers origin + k lsb up to origin + (k + 1) lsb."""
    if not lsb > 0:
        raise MeasureError("quantiser step must be positive")
    return math.floor((voltage - origin) / lsb)


def code_spread(groups):
    """Largest spread of codes within any group of successive conversions."""
    if not groups or any(len(group) == 0 for group in groups):
        raise MeasureError("no conversions to compare")
    return max(max(group) - min(group) for group in groups)


def settling_time(time, signal, start, final_time, tolerance):
    """Time from start until signal stays within tolerance of its value at final_time."""
    if final_time <= start:
        raise MeasureError("final time must follow the start")
    final = value_at(time, signal, final_time)
    window = (time >= start) & (time <= final_time)
    if not np.any(window):
        raise MeasureError("no points between start and final time")
    outside = np.nonzero(window & (np.abs(signal - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("signal never settles in the record")
    # interpolate the last exit from the band
    v0, v1 = signal[last], signal[last + 1]
    t0, t1 = time[last], time[last + 1]
    edge = final + math.copysign(tolerance, v0 - final)
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return max(crossing, start) - start


def figure(name, value):
    print(f"{name} = {value:.6g}")


def plateau_ends(time, signal, step, guard):
    """Times just before each step of a stepped source, and the end of the record."""
    changes = np.nonzero(np.abs(np.diff(signal)) > step)[0]
    starts = []
    for index in changes:
        if not starts or time[index] - starts[-1] > 2 * guard:
            starts.append(time[index])
    ends = [when - guard for when in starts if when - guard > time[0]]
    ends.append(time[-1])
    return ends


def spread(values):
    if len(values) < 2:
        raise MeasureError("a spread needs two values or more")
    return max(values) - min(values)


def saturation_margin(vds, vdsat):
    """Drain-source voltage above saturation, for either device type."""
    if not (math.isfinite(vds) and math.isfinite(vdsat)):
        raise MeasureError("saturation margin of a non-finite voltage")
    return abs(vds) - abs(vdsat)


def endpoint_inl(inputs, outputs):
    """Largest distance of outputs from the line through the first and last points."""
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise MeasureError("INL needs three points or more, as many inputs as outputs")
    if inputs[-1] == inputs[0]:
        raise MeasureError("INL endpoints at the same input")
    slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    return max(abs(out - (outputs[0] + slope * (inp - inputs[0]))) for inp, out in zip(inputs, outputs))
