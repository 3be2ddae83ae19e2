import numpy as np
import pytest

from analysis import chanoffset, inl, pulse, settle
from analysis.measure import MeasureError, quantise

LSB = 0.5 / 1024


def pulse_record(levels, bottom_level=0.0):
    """Held voltage stepping through levels over a constant bottom plate, one track fall per level."""
    time = np.linspace(0, len(levels) * 1e-6, len(levels) * 1000 + 1)
    hold = np.zeros_like(time)
    track = np.zeros_like(time)
    for index, level in enumerate(levels):
        window = (time >= index * 1e-6) & (time < (index + 1) * 1e-6)
        hold[window] = level + bottom_level
        track[window & (time < index * 1e-6 + 0.5e-6)] = 1.8
    return time, hold, np.full_like(time, bottom_level), track


def full_range_levels():
    levels = []
    for change in range(pulse.CHANGES):
        base = 0.75 if change % 2 == 0 else 0.25
        levels += [base - 0.5 * LSB, base + 0.5 * LSB, base + 0.5 * LSB]
    return levels


def test_pulse_codes_and_spread():
    levels = full_range_levels()
    levels[4] += 2 * LSB
    time, hold, bottom, track = pulse_record(levels)
    groups = [[quantise(value) for value in group] for group in pulse.samples(time, hold, bottom, track)]
    assert groups[0] == [1023, 1024, 1024]
    assert groups[1] == [-1, 2, 0]
    assert max(max(group) - min(group) for group in groups) == 3


def test_pulse_sample_is_taken_across_the_capacitor():
    time, hold, bottom, track = pulse_record(full_range_levels(), bottom_level=-3e-3)
    groups = pulse.samples(time, hold, bottom, track)
    assert groups[0] == pytest.approx([0.75 - 0.5 * LSB, 0.75 + 0.5 * LSB, 0.75 + 0.5 * LSB], abs=1e-9)
    assert groups[1][0] == pytest.approx(0.25 - 0.5 * LSB, abs=1e-9)


def test_pulse_hold_spread_known_answer_in_both_orders():
    for worst, other in ((0, 5), (5, 0)):
        levels = [0.5] * (pulse.CHANGES * pulse.CONVERSIONS)
        levels[worst * pulse.CONVERSIONS + 1] += 0.3 * LSB
        levels[worst * pulse.CONVERSIONS + 2] -= 0.1 * LSB
        levels[other * pulse.CONVERSIONS] += 0.2 * LSB
        time, hold, bottom, track = pulse_record(levels, bottom_level=1e-3)
        assert pulse.hold_spread(pulse.samples(time, hold, bottom, track)) == pytest.approx(0.4, abs=1e-6)


def test_pulse_hold_spread_needs_conversions():
    with pytest.raises(MeasureError):
        pulse.hold_spread([])
    with pytest.raises(MeasureError):
        pulse.hold_spread([[0.5, 0.5], [0.5]])


def test_pulse_refuses_a_short_record():
    time, hold, bottom, track = pulse_record([0.5] * (pulse.CHANGES * pulse.CONVERSIONS - 1))
    with pytest.raises(MeasureError):
        pulse.samples(time, hold, bottom, track)


def test_pulse_main_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError):
        pulse.main(str(tmp_path))


def test_pulse_main_fails_without_the_bottom_plate(tmp_path):
    time, hold, _, track = pulse_record(full_range_levels())
    with open(tmp_path / "pulse.txt", "w") as handle:
        handle.write("time v(hold) v(track)\n")
        for row in zip(time, hold, track):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with pytest.raises(MeasureError):
        pulse.main(str(tmp_path))


def test_pulse_main_prints_both_spreads(tmp_path, capsys):
    levels = full_range_levels()
    levels[7] += 1.5 * LSB
    time, hold, bottom, track = pulse_record(levels, bottom_level=-2e-3)
    with open(tmp_path / "pulse.txt", "w") as handle:
        handle.write("time v(hold) v(hold_bottom) v(track)\n")
        for row in zip(time, hold, bottom, track):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    pulse.main(str(tmp_path))
    output = capsys.readouterr().out
    assert "code_spread_lsb = 3\n" in output
    assert "hold_spread_lsb = 2.5\n" in output


def switch_drives(time, order, slot):
    """One switch closed in each slot, opening 100 ns before the slot ends."""
    drives = {f"v(sw{channel})": np.zeros_like(time) for channel in range(chanoffset.CHANNELS)}
    for index, channel in enumerate(order):
        window = (time >= index * slot + 100e-9) & (time < (index + 1) * slot - 100e-9)
        drives[f"v(sw{channel})"][window] = 1.8
    return drives


def test_chanoffset_uses_all_sixteen_readings():
    slot = 1e-6
    order = list(range(8)) * 2
    time = np.linspace(0, 16 * slot - 150e-9, 160000)
    columns = switch_drives(time, order, slot)
    out = np.zeros_like(time)
    errors = []
    for index, channel in enumerate(order):
        low = index < 8
        window = (time >= index * slot) & (time < (index + 1) * slot)
        for other in range(8):
            level = (0.25 if low else 0.75) if other == channel else (0.75 if low else 0.25)
            columns.setdefault(f"v(src{other})", np.zeros_like(time))[window] = level
        error = (0.1e-3 if low else -0.3e-3) + 1e-6 * channel
        errors.append(error)
        out[window] = (0.25 if low else 0.75) + error
    columns["v(out)"] = out
    readings = chanoffset.readings(time, columns)
    assert [reading[0] for reading in readings] == order
    assert [reading[2] for reading in readings] == pytest.approx(errors, abs=1e-9)
    spread = max(r[2] for r in readings) - min(r[2] for r in readings)
    assert spread == pytest.approx(0.4e-3 + 7e-6, rel=1e-3)


def test_chanoffset_refuses_two_closed_switches():
    slot = 1e-6
    time = np.linspace(0, 2 * slot, 20000)
    columns = switch_drives(time, [0, 1], slot)
    columns["v(sw1)"][:] = 1.8
    columns["v(out)"] = np.zeros_like(time)
    for channel in range(8):
        columns[f"v(src{channel})"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        chanoffset.readings(time, columns)


def inl_record():
    """Two sweeps of eleven 1 us plateaus from 0.25 to 0.75 V."""
    time = np.linspace(0, 22e-6, 22001)
    step = np.floor(time / 1e-6).astype(int)
    step[-1] = 21
    return time, step, 0.25 + 0.05 * (step % 11)


def test_inl_sweeps_split_in_two():
    time, step, source = inl_record()
    out = source + 1e-3 * (step >= 11)
    first, second = inl.sweeps(time, source, out)
    assert [point[0] for point in first] == pytest.approx([0.25 + 0.05 * index for index in range(11)])
    assert second[0][1] == pytest.approx(0.251)
    with pytest.raises(MeasureError):
        inl.sweeps(time[:15000], source[:15000], out[:15000])


def margin_columns(time, source, pair_plus, pair_minus, tail):
    columns = {"v(src0)": source, "v(out)": source}
    for name, (vds, vdsat) in (("pair_plus", pair_plus), ("pair_minus", pair_minus), ("tail", tail)):
        columns[f"{inl.DEVICES[name]}[vds]"] = np.full_like(time, vds)
        columns[f"{inl.DEVICES[name]}[vdsat]"] = np.full_like(time, vdsat)
    return columns


def test_inl_margins_pick_the_worse_pair_device_in_both_orders():
    time, _, source = inl_record()
    for first, second in (((-0.70, -0.06), (-0.30, -0.06)), ((-0.30, -0.06), (-0.70, -0.06))):
        columns = margin_columns(time, source, first, second, (0.9, 0.12))
        result = inl.sweep_end_margins(time, columns)
        assert result["low"][0] == pytest.approx(0.24)
        assert result["high"][1] == pytest.approx(0.78)


def test_inl_margin_goes_negative_out_of_saturation():
    time, _, source = inl_record()
    columns = margin_columns(time, source, (-0.05, -0.10), (-0.70, -0.06), (0.9, 0.12))
    assert inl.sweep_end_margins(time, columns)["low"][0] == pytest.approx(-0.05)


def test_inl_main_fails_without_the_margin_columns(tmp_path):
    time = np.linspace(0, 22e-6, 2201)
    with open(tmp_path / "inl.txt", "w") as handle:
        handle.write("time v(out) v(src0)\n")
        for when in time:
            handle.write(f"{when:.9e} 0.5 0.5\n")
    with pytest.raises(MeasureError):
        inl.main(str(tmp_path))


def test_settle_connects_need_both_changes():
    time = np.linspace(0, 10e-6, 10001)
    sw0 = np.where((time < 5e-6) | (time > 7.6e-6), 1.8, 0.0)
    sw0[time < 3.4e-6] = 0
    sw1 = np.where((time > 5.2e-6) & (time < 7.5e-6), 1.8, 0.0)
    connects = settle.connects(time, {"v(sw0)": sw0, "v(sw1)": sw1}, 0.9)
    assert connects["up"] == pytest.approx(5.2e-6, abs=2e-9)
    assert connects["down"] == pytest.approx(7.6e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        settle.connects(time, {"v(sw0)": sw0, "v(sw1)": np.zeros_like(time)}, 0.9)


def settle_record(path, up_error, down_error, precharge_up, precharge_down):
    """Two changes: channel 1 connects at 5 us, channel 0 at 7.6 us, ready 250 ns after each."""
    time = np.linspace(0, 10e-6, 100001)
    sw0 = np.where((time >= 3.4e-6) & ((time < 5e-6) | (time > 7.6e-6)), 1.8, 0.0)
    sw1 = np.where((time > 5.2e-6) & (time < 7.5e-6), 1.8, 0.0)
    ready = np.where(((time > 5.45e-6) & (time < 7.4e-6)) | (time > 7.85e-6), 1.8, 0.0)
    out = np.where(time < 5.2e-6, 0.25, 0.75)
    out[time > 7.6e-6] = 0.25
    out[(time > 5.2e-6) & (time < 5.6e-6)] += up_error
    out[(time > 7.6e-6) & (time < 8.0e-6)] += down_error
    muxo = np.full_like(time, 0.5)
    muxo[(time > 5.0e-6) & (time < 5.2e-6)] += precharge_up
    muxo[(time > 7.4e-6) & (time < 7.6e-6)] += precharge_down
    with open(path / "settle.txt", "w") as handle:
        handle.write("time v(out) v(sw0) v(sw1) v(ready) v(xdut.muxo) v(vpre) v(clk) v(pre)\n")
        clock = np.where((time % 62.5e-9) > 31.25e-9, 1.8, 0.0)
        pre = np.where(((time > 5.03e-6) & (time < 5.1e-6)) | ((time > 7.43e-6) & (time < 7.5e-6)), 1.8, 0.0)
        for row in zip(time, out, sw0, sw1, ready, muxo, np.full_like(time, 0.5), clock, pre):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def printed(output, name):
    return float(next(line.split("=")[1] for line in output.splitlines() if line.startswith(name + " =")))


@pytest.mark.parametrize("up, down", [(1e-3, 0.3e-3), (0.3e-3, 1e-3)])
def test_settle_ready_error_is_the_worse_change(tmp_path, capsys, up, down):
    settle_record(tmp_path, up, down, 0.0, 0.0)
    settle.main(str(tmp_path))
    output = capsys.readouterr().out
    assert printed(output, "ready_error_mv") == pytest.approx(1.0, abs=1e-6)
    assert printed(output, "ready_error_up_mv") == pytest.approx(up * 1e3, abs=1e-6)
    assert printed(output, "settling_ns") == pytest.approx(400, abs=1)


@pytest.mark.parametrize("up, down", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_settle_precharge_error_keeps_its_sign(tmp_path, capsys, up, down):
    settle_record(tmp_path, 0.0, 0.0, up, down)
    settle.main(str(tmp_path))
    output = capsys.readouterr().out
    assert printed(output, "precharge_error_mv") == pytest.approx(-5.0, abs=1e-6)
    assert printed(output, "precharge_error_up_mv") == pytest.approx(up * 1e3, abs=1e-6)


def test_settle_fails_when_ready_never_rises(tmp_path):
    settle_record(tmp_path, 0.0, 0.0, 0.0, 0.0)
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    rows = [lines[0]] + [" ".join(line.split()[:4] + ["0"] + line.split()[5:]) for line in lines[1:]]
    (tmp_path / "settle.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        settle.main(str(tmp_path))


def test_settle_fails_without_muxo(tmp_path):
    settle_record(tmp_path, 0.0, 0.0, 0.0, 0.0)
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    (tmp_path / "settle.txt").write_text("\n".join(" ".join(line.split()[:5]) for line in lines) + "\n")
    with pytest.raises(MeasureError):
        settle.main(str(tmp_path))
