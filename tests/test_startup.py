import numpy as np
import pytest

from analysis import startup
from analysis.measure import MeasureError

EVENT = 50e-6
END = EVENT + startup.WINDOW + 1e-6


def timeline():
    return np.union1d(np.linspace(0, END, 20001), [EVENT])


def ramp(time, begin, end, level=1.8):
    return np.interp(time, [0, begin, end, END], [0, 0, level, level])


def pieces(time, points):
    """Current through the given (time after the event, amps) corners, zero before the first."""
    offsets = [EVENT + when for when, _ in points]
    values = [value for _, value in points]
    return np.interp(time, offsets, values, left=0.0, right=values[-1])


OVERSHOOT = [(0.3e-6, 0.0), (0.5e-6, 16e-6), (1.5e-6, 10e-6)]


def test_overshoot_counts_until_it_decays():
    time = timeline()
    supply = np.full_like(time, 1.8)
    enable = np.where(time < EVENT, 0.0, 1.8)
    result = startup.measure(time, supply, enable, pieces(time, OVERSHOOT))
    # 16 uA falling to 10 uA over 1 us reaches 10.5 uA after 0.9167 us
    assert result["start"] == pytest.approx(0.5e-6 + 5.5 / 6 * 1e-6, rel=1e-3)
    assert result["final"] == pytest.approx(10e-6, rel=1e-6)
    assert "low_supply" not in result


def test_time_runs_from_the_end_of_the_ramp():
    time = timeline()
    supply = ramp(time, EVENT - 40e-6, EVENT)
    current = np.where(time < EVENT + 1e-6, 2e-6 * supply / 1.8, 10e-6)
    result = startup.measure(time, supply, None, current)
    assert result["start"] == pytest.approx(1e-6, rel=1e-2)
    assert result["low_supply"] == pytest.approx(1.8e-6, rel=1e-3)


def test_a_cell_up_before_the_ramp_ends_reads_zero():
    time = timeline()
    supply = ramp(time, EVENT - 40e-6, EVENT)
    result = startup.measure(time, supply, None, 10e-6 * supply / 1.8)
    assert result["start"] == 0.0
    assert result["final"] == pytest.approx(10e-6, rel=1e-6)


def test_low_supply_current_at_the_final_supply_when_it_is_low():
    time = timeline()
    supply = ramp(time, EVENT - 40e-6, EVENT, level=1.62)
    current = 5e-6 * supply
    result = startup.measure(time, supply, None, current)
    assert result["low_supply"] == pytest.approx(5e-6 * 1.62, rel=1e-3)


def test_a_dead_cell_reads_the_whole_window():
    time = timeline()
    supply = ramp(time, EVENT - 40e-6, EVENT)
    result = startup.measure(time, supply, None, np.full_like(time, 1e-12))
    assert result["start"] == startup.WINDOW


def test_a_current_below_the_minimum_never_counts_as_started():
    time = timeline()
    supply = np.full_like(time, 1.8)
    enable = np.where(time < EVENT, 0.0, 1.8)
    result = startup.measure(time, supply, enable, pieces(time, [(0.1e-6, 0.0), (0.2e-6, 0.9e-6)]))
    assert result["start"] == startup.WINDOW


def test_a_late_dip_moves_the_start():
    time = timeline()
    supply = np.full_like(time, 1.8)
    enable = np.where(time < EVENT, 0.0, 1.8)
    early = pieces(time, [(0.1e-6, 0.0), (0.2e-6, 10e-6), (3e-6, 10e-6), (3.1e-6, 8e-6), (3.2e-6, 10e-6)])
    # leaves the band at 3.025 us and comes back at 3.175 us
    assert startup.measure(time, supply, enable, early)["start"] == pytest.approx(3.175e-6, rel=1e-3)


def test_later_of_enable_and_supply_in_both_orders():
    time = timeline()
    enable_late = np.where(time < EVENT, 0.0, 1.8)
    supply_early = ramp(time, 5e-6, 10e-6)
    assert startup.event(time, supply_early, enable_late) == pytest.approx(EVENT, abs=1e-9)
    enable_early = np.where(time < 10e-6, 0.0, 1.8)
    supply_late = ramp(time, EVENT - 10e-6, EVENT)
    assert startup.event(time, supply_late, enable_early) == pytest.approx(EVENT, abs=1e-9)


def test_enable_that_never_rises_fails():
    time = timeline()
    with pytest.raises(MeasureError):
        startup.measure(time, np.full_like(time, 1.8), np.zeros_like(time), np.full_like(time, 10e-6))


def test_short_record_fails():
    time = timeline()
    supply = ramp(time, 20e-6, END - 10e-6)
    with pytest.raises(MeasureError):
        startup.measure(time, supply, None, np.full_like(time, 10e-6))


def write_record(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(columns)) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def record(time, dead):
    supply = ramp(time, EVENT - 40e-6, EVENT)
    columns = {}
    for case, (supply_name, enable_name, current_name) in startup.CASES.items():
        if enable_name is None:
            columns[supply_name] = supply
        else:
            columns[supply_name] = np.full_like(time, 1.8)
            columns[enable_name] = np.where(time < EVENT, 0.0, 1.8)
        columns[current_name] = np.full_like(time, 1e-12 if case == dead else 10e-6)
    return columns


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


@pytest.mark.parametrize("dead", ["enable", "brownout"])
def test_main_prints_every_case_under_one_name(tmp_path, capsys, dead):
    time = timeline()
    write_record(tmp_path / "startup.txt", time, record(time, dead))
    startup.main(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert sorted(values["start_us"]) == pytest.approx([0, 0, 0, startup.WINDOW * 1e6])
    assert min(values["bias_ua"]) == pytest.approx(1e-6, rel=1e-3)
    assert values[f"start_{dead}_us"] == pytest.approx([startup.WINDOW * 1e6])


def test_main_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError):
        startup.main(str(tmp_path))


def test_main_fails_on_a_garbled_file(tmp_path):
    time = timeline()
    write_record(tmp_path / "startup.txt", time, record(time, None))
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        startup.main(str(tmp_path))


def test_main_fails_on_a_missing_column(tmp_path):
    time = timeline()
    columns = record(time, None)
    columns.pop("i(vload_brown)")
    write_record(tmp_path / "startup.txt", time, columns)
    with pytest.raises(MeasureError):
        startup.main(str(tmp_path))
