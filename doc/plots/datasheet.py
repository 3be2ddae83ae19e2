import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))

from analysis import fft, inl, pulse, settle, sine, wakeup
from analysis.measure import crossings, read_wrdata, value_at

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SOURCES = [("1.0", "0 kOhm"), ("10k", "10 kOhm"), ("20k", "20 kOhm")]
LSB = 0.5 / 1024
TOLERANCE_MV = 0.24
SIZE = (6.4, 3.6)
DPI = 100


def run_folder(root, bench, corner):
    folder = os.path.join(root, "spec", bench, corner)
    if not os.path.isdir(folder):
        sys.exit(f"datasheet: no run of {bench} at {corner} in {root}")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def settling_errors(folder):
    """Distance of out from its value 2 us after connect, in mV, from each connect, both ways."""
    time, columns = read_wrdata(os.path.join(folder, "settle.txt"), settle.COLUMNS)
    threshold = 0.5 * max(columns["v(sw0)"])
    result = {}
    for name, start in settle.connects(time, columns, threshold).items():
        final = value_at(time, columns["v(out)"], start + settle.FINAL_DELAY)
        window = (time >= start) & (time <= start + 400e-9)
        result[name] = ((time[window] - start) * 1e9, np.abs(columns["v(out)"][window] - final) * 1e3)
    return result


def settling_axes(axes):
    axes.set_yscale("log")
    axes.set_ylim(1e-3, 400)
    axes.axhline(TOLERANCE_MV, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(250, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time from connect (ns)")
    axes.grid(True, which="major", linewidth=0.3)


def plot_settling(root, path):
    figure, (up, down) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in CORNERS:
        errors = settling_errors(run_folder(root, "settle", corner))
        up.plot(*errors["up"], color=COLORS[corner], label=corner)
        down.plot(*errors["down"], color=COLORS[corner], label=corner)
    for axes, title in ((up, "0.25 V to 0.75 V"), (down, "0.75 V to 0.25 V")):
        settling_axes(axes)
        axes.set_title(title, fontsize=9)
    up.set_ylabel("|out - final| (mV)")
    up.legend(fontsize=8)
    save(figure, path)


def plot_settling_source(root, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for (value, label), color in zip(SOURCES, ("tab:blue", "tab:orange", "tab:purple")):
        errors = settling_errors(run_folder(root, "settle", f"tt_rsource_{value}"))
        axes.plot(*errors["up"], color=color, label=f"{label}, rising")
        axes.plot(*errors["down"], color=color, linestyle="--", label=f"{label}, falling")
    settling_axes(axes)
    axes.set_ylabel("|out - final| (mV)")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_inl(root, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(root, "inl", corner)
        time, columns = read_wrdata(os.path.join(folder, "inl.txt"), inl.COLUMNS)
        for points, style in zip(inl.sweeps(time, columns["v(src0)"], columns["v(out)"]), ("-", "--")):
            inputs = np.array([point[0] for point in points])
            outputs = np.array([point[1] for point in points])
            slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
            line = outputs[0] + slope * (inputs - inputs[0])
            label = corner if style == "-" else None
            axes.plot(inputs, (outputs - line) * 1e3, style, marker="o", markersize=3, color=COLORS[corner], label=label)
    axes.set_ylim(-0.05, 0.05)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("INL (mV), limit 0.49 mV")
    axes.set_title("solid: other inputs at 0.25 V, dashed: at 0.75 V", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, path)


def plot_pulse(root, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for offset, corner in zip((-0.2, 0, 0.2), CORNERS):
        folder = run_folder(root, "pulse", corner)
        time, columns = read_wrdata(os.path.join(folder, "pulse.txt"), ["v(hold)", "v(hold_bottom)", "v(track)"])
        groups = pulse.samples(time, columns["v(hold)"], columns["v(hold_bottom)"], columns["v(track)"])
        for change, group in enumerate(groups):
            relative = [(value - group[0]) / LSB for value in group]
            label = corner if change == 0 else None
            axes.plot(change + offset + np.array([-0.08, 0, 0.08]), relative, marker="o", markersize=3,
                      color=COLORS[corner], label=label)
    axes.axhline(0.25, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(-0.25, color="black", linewidth=0.8, linestyle="--")
    axes.set_ylim(-0.5, 0.5)
    axes.set_xlabel("change (three conversions each)")
    axes.set_ylabel("held sample - first (LSB)")
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, path)


def plot_wakeup(root, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        folder = run_folder(root, "wakeup", corner)
        time, columns = read_wrdata(os.path.join(folder, "wakeup.txt"), ["v(out)", "v(pd)", "v(ready)"])
        release = crossings(time, columns["v(pd)"], 0.5 * max(columns["v(pd)"]), "fall")[0]
        since = (time - release) * 1e6
        top.plot(since, columns["v(out)"], color=COLORS[corner], label=corner)
        bottom.plot(since, columns["v(ready)"] / max(columns["v(ready)"]), color=COLORS[corner])
    top.set_ylabel("out (V)")
    top.legend(fontsize=8)
    top.grid(True, linewidth=0.3)
    bottom.set_ylabel("ready")
    bottom.set_xlabel("time from pd falling (us)")
    bottom.axvline(5, color="black", linewidth=0.8, linestyle=":")
    bottom.set_xlim(-0.5, 6)
    save(figure, path)


def plot_wake_sequence(root, path):
    folder = run_folder(root, "wakeup", "tt")
    logic = ("v(pd)", "v(en_bias)", "v(en_buf)", "v(fast)", "v(pre)", "v(sw0)", "v(ready)")
    time, columns = read_wrdata(os.path.join(folder, "controls.txt"), list(logic) + ["v(out)"])
    release = crossings(time, columns["v(pd)"], 0.5 * max(columns["v(pd)"]), "fall")[0]
    since = (time - release) * 1e6
    figure, axes = plt.subplots(len(logic) + 1, 1, figsize=(6.4, 5.2), sharex=True,
                                gridspec_kw={"height_ratios": [1] * len(logic) + [2.5]})
    for row, name in enumerate(logic):
        axes[row].plot(since, columns[name], color="black")
        axes[row].set_ylabel(name[2:-1], rotation=0, ha="right", va="center")
        axes[row].set_yticks([])
    axes[-1].plot(since, columns["v(out)"], color="tab:red", label="out")
    axes[-1].set_ylabel("V")
    axes[-1].legend(fontsize=8, loc="lower right")
    axes[-1].set_xlabel("time from pd falling (us), channel 0 at 0.75 V, tt")
    axes[-1].set_xlim(-0.3, 3.5)
    save(figure, path)


def plot_timing(root, path):
    folder = run_folder(root, "settle", "tt")
    time, columns = read_wrdata(os.path.join(folder, "settle.txt"), settle.COLUMNS)
    threshold = 0.5 * max(columns["v(sw0)"])
    connect = settle.connects(time, columns, threshold)["up"]
    window = (time > connect - 250e-9) & (time < connect + 450e-9)
    since = (time[window] - connect) * 1e9
    logic = ("v(clk)", "v(sw0)", "v(pre)", "v(sw1)", "v(ready)")
    figure, axes = plt.subplots(len(logic) + 2, 1, figsize=(6.4, 5.6), sharex=True,
                                gridspec_kw={"height_ratios": [1] * len(logic) + [2.5, 2.5]})
    for row, name in enumerate(logic):
        axes[row].plot(since, columns[name][window], color="black")
        axes[row].set_ylabel(name[2:-1], rotation=0, ha="right", va="center")
        axes[row].set_yticks([])
    analog = len(logic)
    axes[analog].plot(since, columns["v(xdut.muxo)"][window], color="tab:blue", label="muxo")
    axes[analog].plot(since, columns["v(vpre)"][window], color="tab:gray", linestyle=":", label="vpre")
    axes[analog].set_ylabel("V")
    axes[analog].legend(fontsize=8, loc="lower right")
    axes[analog + 1].plot(since, columns["v(out)"][window], color="tab:red", label="out")
    axes[analog + 1].set_ylabel("V")
    axes[analog + 1].legend(fontsize=8, loc="lower right")
    axes[analog + 1].set_xlabel("time from connect (ns), channel 0 at 0.25 V to channel 1 at 0.75 V, tt")
    for row in axes:
        row.axvline(0, color="black", linewidth=0.6, linestyle=":")
        row.axvline(250, color="black", linewidth=0.6, linestyle=":")
    save(figure, path)


def plot_spectrum(root, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        samples = fft.read_record(os.path.join(run_folder(root, "fft", corner), "record.txt"))
        codes = fft.quantise(samples)
        power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
        power[1:-1] *= 2
        relative = 10 * np.log10(np.maximum(power / power[sine.CYCLES], 1e-30))
        result = fft.spectrum(codes, sine.CYCLES)
        frequency = np.arange(len(power)) / fft.RECORD * 1e3
        axes.plot(frequency[1:], relative[1:], color=COLORS[corner], linewidth=0.6,
                  label=f"{corner}, SINAD {result['sinad_db']:.2f} dB")
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (kHz), 1 MS/s")
    axes.set_ylabel("power (dBc)")
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(True, linewidth=0.3)
    save(figure, path)


def main(root, output):
    os.makedirs(output, exist_ok=True)
    plot_settling(os.path.join(root, "corners"), os.path.join(output, "settling.png"))
    plot_timing(os.path.join(root, "corners"), os.path.join(output, "timing.png"))
    plot_settling_source(os.path.join(root, "source"), os.path.join(output, "settling_source.png"))
    plot_inl(os.path.join(root, "corners"), os.path.join(output, "inl.png"))
    plot_pulse(os.path.join(root, "corners"), os.path.join(output, "pulse.png"))
    plot_wakeup(os.path.join(root, "corners"), os.path.join(output, "wakeup.png"))
    plot_wake_sequence(os.path.join(root, "corners"), os.path.join(output, "wake_sequence.png"))
    plot_spectrum(os.path.join(root, "fft"), os.path.join(output, "spectrum.png"))


if __name__ == "__main__":
    main(*sys.argv[1:3])
