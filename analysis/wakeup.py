import os
import sys

from analysis.measure import MeasureError, crossings, figure, read_wrdata, settling_time, value_at

TOLERANCE = 0.24e-3
LINE_COLUMNS = ["v(clk)", "v(en_buf)", "v(fast)", "v(sw0)", "v(xdut.xbuf.vbp)", "v(xdut.xbuf.vcn)",
                "v(xdut.xbuf.vcp)"]

# A line has started once it stays within its band, which moves the output by a tenth of the
# 0.24 mV tolerance or less at the largest sensitivity seen at the three corners (vbp 11 uV,
# vcn 5.3 uV and vcp 0.9 uV of output per mV).
BANDS = {"vbp": 2e-3, "vcn": 4e-3, "vcp": 20e-3}

# the first switch closes two rising clock edges after the edge that ends the buffer's wait
CONNECT_EDGES = 2


def ready_error(time, columns, release, threshold):
    """Distance of out from its value at the end of the record as ready first rises after release."""
    rises = [when for when in crossings(time, columns["v(ready)"], threshold, "rise") if when > release]
    if not rises:
        raise MeasureError("ready never rises after the release of pd")
    return abs(value_at(time, columns["v(out)"], rises[0]) - columns["v(out)"][-1])


def single_edge(time, signal, threshold, direction, after, name):
    edges = [when for when in crossings(time, signal, threshold, direction) if when > after]
    if len(edges) != 1:
        raise MeasureError(f"expected one {direction} of {name} after the release of pd, found {len(edges)}")
    return edges[0]


def wait_end(time, columns, release, connect, threshold):
    """The rising clock edge at which the buffer's wait ends: two edges before the first connect."""
    rising = [when for when in crossings(time, columns["v(clk)"], threshold, "rise") if release < when < connect]
    if len(rising) <= CONNECT_EDGES:
        raise MeasureError("too few clock edges between the release of pd and the connect")
    return rising[-1 - CONNECT_EDGES]


def lines(time, columns, release, threshold):
    """Each bias line's slewing and start after en_buf, and its distance from its final value as the wait ends.

    Slewing ends once the line stays within its band of the value it holds as fast falls; the start
    is the same against its value at the end of the record.
    """
    enable = single_edge(time, columns["v(en_buf)"], threshold, "rise", release, "en_buf")
    fast_on = single_edge(time, columns["v(fast)"], threshold, "rise", release, "fast")
    fast_off = single_edge(time, columns["v(fast)"], threshold, "fall", release, "fast")
    connect = single_edge(time, columns["v(sw0)"], threshold, "rise", release, "sw0")
    end = wait_end(time, columns, release, connect, threshold)
    if not (enable <= end and fast_on < fast_off < connect):
        raise MeasureError("fast or the buffer's wait out of order with en_buf and the connect")
    results = {"fast_us": (fast_off - fast_on) * 1e6, "buffer_wait_us": (end - enable) * 1e6}
    for name, band in BANDS.items():
        signal = columns[f"v(xdut.xbuf.{name})"]
        results[f"{name}_slew_us"] = settling_time(time, signal, enable, fast_off, band) * 1e6
        results[f"{name}_start_us"] = settling_time(time, signal, enable, time[-1], band) * 1e6
        results[f"{name}_error_mv"] = abs(value_at(time, signal, end) - signal[-1]) * 1e3
    return results


def main(folder):
    time, columns = read_wrdata(os.path.join(folder, "wakeup.txt"), ["v(out)", "v(pd)", "v(ready)"])
    threshold = 0.5 * max(columns["v(pd)"])
    releases = crossings(time, columns["v(pd)"], threshold, "fall")
    if len(releases) != 1:
        raise MeasureError(f"expected one fall of pd, found {len(releases)}")
    figure("wakeup_us", settling_time(time, columns["v(out)"], releases[0], time[-1], TOLERANCE) * 1e6)
    figure("ready_error_mv", ready_error(time, columns, releases[0], threshold) * 1e3)

    line_time, line_columns = read_wrdata(os.path.join(folder, "lines.txt"), LINE_COLUMNS)
    for name, value in lines(line_time, line_columns, releases[0], threshold).items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"wakeup: {error}")
