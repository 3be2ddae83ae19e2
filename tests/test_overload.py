import numpy as np
import pytest

from analysis import overload
from analysis.measure import MeasureError

CONNECT = 12.28e-6
OVERLOAD = (7.16e-6, 12.16e-6)
STEP = 6e-6


def record(path, settling=(100e-9, 60e-9), ready=(0.1e-3, 0.05e-3), precharge=(-4e-3, 2e-3),
           shift=(0.1e-3, -0.2e-3), overload_end=OVERLOAD[1], low_level=0.05, columns=None):
    """Two macros as the overload bench records them, high rail first in each pair."""
    time = np.linspace(0, 14.4e-6, 57601)
    drives = {
        "v(sw0)": (time > 4.4e-6) & (time < 7.03e-6),
        "v(sw1)": (time > OVERLOAD[0]) & (time < overload_end),
        "v(sw2)": time > CONNECT,
        "v(ready)": ((time > 4.65e-6) & (time < 6.99e-6)) | (time > CONNECT + 250e-9),
    }
    values = {name: 1.8 * drive for name, drive in drives.items()}
    source = np.where(time < STEP, 0.25, 2.1)
    for name, final, rail, wait, error, step, macro_shift in (
            ("v(out)", 0.25, 1.3, settling[0], ready[0], precharge[0], shift[0]),
            ("v(lowout)", 0.75, low_level, settling[1], ready[1], precharge[1], shift[1])):
        out = np.full_like(time, 0.5)
        if name == "v(out)":
            out[time >= STEP] += macro_shift
        else:
            out += macro_shift
        out[(time >= 7.03e-6) & (time < overload_end + 31e-9)] = rail
        out[(time >= overload_end + 31e-9) & (time < CONNECT)] = 0.5
        after = time >= CONNECT
        out[after] = final
        out[after & (time < CONNECT + wait)] += 1e-3
        out[after & (time >= CONNECT + wait) & (time < CONNECT + 300e-9)] += error
        values[name] = out
        muxo = np.full_like(time, 0.5)
        muxo[(time >= OVERLOAD[0]) & (time < overload_end)] = 2.1 if name == "v(out)" else low_level
        muxo[(time >= CONNECT - 31e-9) & (time < CONNECT)] += step
        muxo[after] = final
        values["v(xdut.muxo)" if name == "v(out)" else "v(xlow.muxo)"] = muxo
    values["v(vpre)"] = np.full_like(time, 0.5)
    values["v(lowvpre)"] = np.full_like(time, 0.5)
    values["v(src1)"] = source
    names = columns or overload.COLUMNS
    with open(path / "overload.txt", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(time, *(values[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def printed(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_overload_known_answer(tmp_path, capsys):
    record(tmp_path)
    overload.main(str(tmp_path))
    figures = printed(capsys.readouterr().out)
    assert figures["settling_high_ns"] == pytest.approx(100, abs=0.5)
    assert figures["settling_low_ns"] == pytest.approx(60, abs=0.5)
    assert figures["ready_error_high_mv"] == pytest.approx(0.1, abs=1e-6)
    assert figures["precharge_error_high_mv"] == pytest.approx(-4, abs=1e-6)
    assert figures["precharge_error_low_mv"] == pytest.approx(2, abs=1e-6)
    assert figures["shift_high_mv"] == pytest.approx(0.1, abs=1e-6)
    assert figures["shift_low_mv"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["settling_ns"] == pytest.approx(100, abs=0.5)
    assert figures["ready_error_mv"] == pytest.approx(0.1, abs=1e-6)
    assert figures["precharge_error_mv"] == pytest.approx(-4, abs=1e-6)
    assert figures["shift_mv"] == pytest.approx(-0.2, abs=1e-6)


@pytest.mark.parametrize("high, low", [(1, 0), (0, 1)])
def test_overload_worst_of_both_changes_in_either_order(tmp_path, capsys, high, low):
    pairs = {"settling": (150e-9, 70e-9), "ready": (0.2e-3, 0.03e-3), "precharge": (6e-3, -3e-3),
             "shift": (-0.15e-3, 0.05e-3)}
    record(tmp_path, **{name: (pair[high], pair[low]) for name, pair in pairs.items()})
    overload.main(str(tmp_path))
    figures = printed(capsys.readouterr().out)
    assert figures["settling_ns"] == pytest.approx(150, abs=0.5)
    assert figures["ready_error_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["precharge_error_mv"] == pytest.approx(6, abs=1e-6)
    assert figures["shift_mv"] == pytest.approx(-0.15, abs=1e-6)
    assert figures["settling_high_ns"] == pytest.approx(150 if high == 0 else 70, abs=0.5)


def test_overload_fails_on_a_short_overload(tmp_path):
    record(tmp_path, overload_end=9e-6)
    with pytest.raises(MeasureError):
        overload.main(str(tmp_path))


def test_overload_fails_when_the_low_channel_is_in_range(tmp_path):
    record(tmp_path, low_level=0.25)
    with pytest.raises(MeasureError):
        overload.main(str(tmp_path))


def test_overload_fails_without_a_column_or_a_file(tmp_path):
    with pytest.raises(MeasureError):
        overload.main(str(tmp_path))
    record(tmp_path, columns=[name for name in overload.COLUMNS if name != "v(src1)"])
    with pytest.raises(MeasureError):
        overload.main(str(tmp_path))


def test_overload_shift_needs_the_source_step(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    columns = {"v(sw0)": np.where((time > 4e-6) & (time < 8e-6), 1.8, 0.0), "v(src1)": np.full_like(time, 0.25),
               "v(out)": np.full_like(time, 0.5), "v(lowout)": np.full_like(time, 0.5)}
    with pytest.raises(MeasureError):
        overload.shifts(time, columns, 0.9)
