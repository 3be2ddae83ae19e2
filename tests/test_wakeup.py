import math

import numpy as np
import pytest

from analysis import wakeup
from analysis.measure import MeasureError

VDD = 1.8
PERIOD = 62.5e-9
EDGE = 0.2e-9
DELAY = 0.5e-9
RELEASE = 1e-6
BUFFER_EDGE = 30
FAST_CYCLES = 9
WAIT_CYCLES = 25
STOP = 10e-6

# each line settles exponentially from en_buf: final value, step, time constant
VBP = (0.7, 0.5, 400e-9)
VCN = (0.85, -0.85, 50e-9)
VCP = (0.6, 1.2, 100e-9)
KICK = (10e-3, 80e-9)


def printed(output, name):
    return float(next(line.split("=")[1] for line in output.splitlines() if line.startswith(name + " =")))


def wakeup_record(path, ready_at, columns="time v(out) v(pd) v(ready)"):
    time = np.linspace(0, STOP, 100001)
    pd = np.where(time < RELEASE, VDD, 0.0)
    out = np.where(time < 4e-6, 0.0, 0.75)
    out[(time >= 4e-6) & (time < 4.5e-6)] = 0.752
    ready = np.where(time > ready_at, VDD, 0.0)
    with open(path / "wakeup.txt", "w") as handle:
        handle.write(columns + "\n")
        for row in zip(time, out, pd, ready):
            handle.write(" ".join(f"{value:.9e}" for value in row[:len(columns.split())]) + "\n")


def rising(edge):
    return 31.25e-9 + edge * PERIOD


def wave(edges, time):
    """A logic level on time from (when, level) edges of EDGE, starting low."""
    points = [(0.0, 0.0)]
    for when, level in sorted(edges):
        points += [(when - EDGE / 2, points[-1][1]), (when + EDGE / 2, level)]
    points.append((STOP, points[-1][1]))
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def timeline(buffer_edge=BUFFER_EDGE, connect_edge=None, fast_edges=None):
    enable = rising(buffer_edge) + DELAY
    fast_edges = fast_edges or [(enable, VDD), (rising(buffer_edge + FAST_CYCLES) + DELAY, 0.0)]
    if connect_edge is None:
        connect_edge = buffer_edge + WAIT_CYCLES + 2
    return enable, fast_edges, rising(connect_edge) + DELAY


def line(time, start, settle, kick_at=None):
    final, step, tau = settle
    value = np.where(time < start, final + step, final + step * np.exp(-(time - start) / tau))
    if kick_at is not None:
        size, decay = KICK
        later = time > kick_at + 1e-9
        value[later] += size * np.exp(-(time[later] - kick_at - 1e-9) / decay)
    return value


def lines_record(path, enable=None, buffer_edge=BUFFER_EDGE, connect_edge=None, fast_edges=None, drop=None):
    default_enable, fast_edges, connect = timeline(buffer_edge, connect_edge, fast_edges)
    enable = default_enable if enable is None else enable
    settle_from = default_enable
    clock_edges = []
    for edge in range(int(STOP / PERIOD)):
        clock_edges += [(rising(edge), VDD), (rising(edge) + PERIOD / 2, 0.0)]
    events = sorted(when for when, _ in clock_edges + fast_edges) + [enable, connect]
    time = np.unique(np.concatenate([np.linspace(0, STOP, 20001)]
                                    + [np.array([when - EDGE, when - EDGE / 2, when + EDGE / 2, when + EDGE])
                                       for when in events]))
    fast_off = [when for when, level in fast_edges if level == 0.0]
    columns = {
        "v(clk)": wave(clock_edges, time),
        "v(en_buf)": wave([(enable, VDD)], time),
        "v(fast)": wave(fast_edges, time),
        "v(sw0)": wave([(connect, VDD)], time),
        "v(xdut.xbuf.vbp)": line(time, settle_from, VBP),
        "v(xdut.xbuf.vcn)": line(time, settle_from, VCN, fast_off[0] if fast_off else None),
        "v(xdut.xbuf.vcp)": line(time, settle_from, VCP),
    }
    names = [name for name in wakeup.LINE_COLUMNS if name != drop]
    with open(path / "lines.txt", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(time, *(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run(tmp_path, capsys, **changes):
    wakeup_record(tmp_path, 4.6e-6)
    lines_record(tmp_path, **changes)
    wakeup.main(str(tmp_path))
    return capsys.readouterr().out


def start_us(settle, band):
    _, step, tau = settle
    return tau * math.log(abs(step) / band) * 1e6


def error_mv(settle, cycles):
    _, step, tau = settle
    return abs(step) * math.exp(-(cycles * PERIOD - DELAY) / tau) * 1e3


def test_wakeup_from_the_fall_of_pd(tmp_path, capsys):
    output = run(tmp_path, capsys)
    assert printed(output, "wakeup_us") == pytest.approx(3.5, abs=1e-3)
    assert printed(output, "ready_error_mv") == pytest.approx(0.0, abs=1e-6)


def test_wakeup_ready_error_while_the_output_moves(tmp_path, capsys):
    wakeup_record(tmp_path, 4.2e-6)
    lines_record(tmp_path)
    wakeup.main(str(tmp_path))
    assert printed(capsys.readouterr().out, "ready_error_mv") == pytest.approx(2.0, abs=1e-6)


def test_wakeup_fails_without_ready(tmp_path):
    lines_record(tmp_path)
    wakeup_record(tmp_path, 4.6e-6, columns="time v(out) v(pd)")
    with pytest.raises(MeasureError):
        wakeup.main(str(tmp_path))
    wakeup_record(tmp_path, 20e-6)
    with pytest.raises(MeasureError):
        wakeup.main(str(tmp_path))


def test_line_starts_from_en_buf(tmp_path, capsys):
    output = run(tmp_path, capsys)
    assert printed(output, "vbp_start_us") == pytest.approx(start_us(VBP, 2e-3), abs=2e-3)
    assert printed(output, "vcp_start_us") == pytest.approx(start_us(VCP, 20e-3), abs=2e-3)
    fast_off_us = FAST_CYCLES * PERIOD * 1e6
    kick_us = KICK[1] * math.log(KICK[0] / 4e-3) * 1e6
    assert printed(output, "vcn_start_us") == pytest.approx(fast_off_us + 1e-3 + kick_us, abs=2e-3)


def test_line_slewing_ends_at_the_fall_of_fast(tmp_path, capsys):
    output = run(tmp_path, capsys)
    assert printed(output, "vcn_slew_us") == pytest.approx(start_us(VCN, 4e-3), abs=2e-3)
    assert printed(output, "vcn_slew_us") < printed(output, "vcn_start_us") - 0.3


def test_window_and_wait_lengths(tmp_path, capsys):
    output = run(tmp_path, capsys)
    assert printed(output, "fast_us") == pytest.approx(FAST_CYCLES * PERIOD * 1e6, abs=1e-4)
    assert printed(output, "buffer_wait_us") == pytest.approx((WAIT_CYCLES * PERIOD - DELAY) * 1e6, abs=1e-4)


@pytest.mark.parametrize("connect_edge, cycles", [(BUFFER_EDGE + WAIT_CYCLES + 2, WAIT_CYCLES),
                                                  (BUFFER_EDGE + WAIT_CYCLES + 1, WAIT_CYCLES - 1)])
def test_line_error_at_the_edge_that_ends_the_wait(tmp_path, capsys, connect_edge, cycles):
    output = run(tmp_path, capsys, connect_edge=connect_edge)
    assert printed(output, "vbp_error_mv") == pytest.approx(error_mv(VBP, cycles), rel=1e-3)
    assert printed(output, "vcp_error_mv") == pytest.approx(error_mv(VCP, cycles), abs=1e-6)


def test_later_en_buf_shortens_the_start(tmp_path, capsys):
    enable, _, _ = timeline()
    output = run(tmp_path, capsys, enable=enable + 100e-9)
    assert printed(output, "vbp_start_us") == pytest.approx(start_us(VBP, 2e-3) - 0.1, abs=2e-3)


def test_missing_lines_record_fails(tmp_path):
    wakeup_record(tmp_path, 4.6e-6)
    with pytest.raises(MeasureError):
        wakeup.main(str(tmp_path))


@pytest.mark.parametrize("name", ["v(fast)", "v(xdut.xbuf.vcp)", "v(sw0)"])
def test_lines_record_without_a_column_fails(tmp_path, name):
    wakeup_record(tmp_path, 4.6e-6)
    lines_record(tmp_path, drop=name)
    with pytest.raises(MeasureError):
        wakeup.main(str(tmp_path))


def test_fast_that_never_falls_fails(tmp_path):
    enable, _, _ = timeline()
    wakeup_record(tmp_path, 4.6e-6)
    lines_record(tmp_path, fast_edges=[(enable, VDD)])
    with pytest.raises(MeasureError):
        wakeup.main(str(tmp_path))


def test_fast_falling_after_the_connect_fails(tmp_path):
    enable, _, connect = timeline()
    wakeup_record(tmp_path, 4.6e-6)
    lines_record(tmp_path, fast_edges=[(enable, VDD), (connect + PERIOD, 0.0)])
    with pytest.raises(MeasureError):
        wakeup.main(str(tmp_path))


def test_garbled_lines_record_fails(tmp_path):
    wakeup_record(tmp_path, 4.6e-6)
    lines_record(tmp_path)
    text = (tmp_path / "lines.txt").read_text().split("\n")
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "lines.txt").write_text("\n".join(text))
    with pytest.raises(MeasureError):
        wakeup.main(str(tmp_path))
