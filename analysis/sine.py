import os
import sys

import numpy as np

from analysis import channel, fft
from analysis.measure import MeasureError, figure, read_wrdata

CYCLES = 409
PERIOD = 16 * channel.CLOCK
FIRST = 32 * channel.CLOCK
AMPLITUDE = 0.25 - 3 * fft.LSB


def instants():
    return FIRST + PERIOD * np.arange(fft.RECORD)


def sine_deck(params, vdd, sigma, seed):
    """The model tracking a full-range sine on channel 0, with its noise, for one coherent record."""
    frequency = CYCLES / (fft.RECORD * PERIOD)
    end = instants()[-1] + 2 * channel.CLOCK
    phase = (FIRST - channel.NOISE_STEP / 2) % channel.NOISE_STEP
    return "\n".join([
        "channel model: coherent sine record",
        channel.model_netlist(params, 1),
        f"vsrc0 src0 0 sin(0.5 {AMPLITUDE:.9g} {frequency:.12g})",
        channel.Schedule([0], []).sources(vdd, 1),
        channel.noise_source(sigma, end, seed, phase),
        ".options method=gear reltol=1e-6 vntol=1e-9",
        *channel.sampled_record(end, "sine.txt"),
    ])


def record(path):
    """Samples of out at the conversion instants, read from the linearised record."""
    time, columns = read_wrdata(path, ["v(out)"])
    wanted = instants()
    if time[-1] < wanted[-1]:
        raise MeasureError(f"record ends at {time[-1]:g} s, before the last conversion")
    return np.interp(wanted, time, columns["v(out)"])


def fit_sine(samples):
    """Least-squares sine at the record's own frequency, with offset."""
    phase = 2 * np.pi * CYCLES * np.arange(len(samples)) / len(samples)
    basis = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return basis @ weights


def main():
    corner = channel.Corner()
    params = channel.parameters(corner)
    print(f"model noise at the buffer's input, an estimate from .noise: {params['noise'] * 1e6:.4g} uV rms")
    figure("noise_estimate_uv", params["noise"] * 1e6)
    channel.run(sine_deck(params, corner.vdd, params["noise"], corner.seed), "sine", corner.folder)
    samples = record(os.path.join(corner.folder, "sine.txt"))
    np.savetxt(os.path.join(corner.folder, "record.txt"), samples, fmt="%.9e")
    figure("sampled_noise_uv", np.std(samples - fit_sine(samples)) * 1e6)
    fft.report(samples, CYCLES)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"fft: {error}")
