import os
import sys

import numpy as np

from analysis import channel, fft, noise
from analysis.measure import MeasureError, figure, read_wrdata

CORNERS = ("tt", "ss_cold", "ff_hot")
CHANGES = 2000
CHANNELS = 8
SPACING = 40
FIRST_EDGE = 16
CONVERSIONS = (6, 22, 38)
SEED = 2027


def plan(changes=CHANGES, seed=SEED):
    """Channels in random order, each connected with a new level that puts it anywhere within a code.

    Even channels sit a few LSB above the bottom of the range and odd ones a few LSB below its
    top, so every change is full range and the code phase is uniform.
    """
    rng = np.random.default_rng(seed)
    order = [int(rng.integers(CHANNELS))]
    while len(order) < changes + 1:
        candidate = int(rng.integers(CHANNELS))
        if candidate != order[-1]:
            order.append(candidate)
    phase = rng.uniform(0, 1, len(order))
    levels = [fft.LOW + (3 + fraction) * fft.LSB if channel_number % 2 == 0
              else fft.LOW + 0.5 - (4 - fraction) * fft.LSB
              for channel_number, fraction in zip(order, phase)]
    edges = [FIRST_EDGE + SPACING * index for index in range(changes)]
    return order, levels, edges


def record_deck(params, vdd, order, levels, edges, seed):
    schedule = channel.Schedule(order, edges)
    end = (edges[-1] + SPACING) * channel.CLOCK
    # each level is set a cycle before its channel connects, while the channel is still open
    steps = {number: [] for number in range(CHANNELS)}
    start = {number: 0.5 for number in range(CHANNELS)}
    start[order[0]] = levels[0]
    for index in range(1, len(order)):
        steps[order[index]].append(((edges[index - 1] + 1) * channel.CLOCK, levels[index]))
    sources = []
    for number in range(CHANNELS):
        points = [(0.0, start[number])]
        for when, level in steps[number]:
            points += [(when, points[-1][1]), (when + channel.EDGE, level)]
        sources.append(f"vsrc{number} src{number} 0 {channel.pwl(points)}")
    return "\n".join([
        "channel model: pulse record of full-range changes in random order",
        channel.model_netlist(params, CHANNELS),
        *sources,
        schedule.sources(vdd, CHANNELS),
        channel.noise_source(params["noise"], end, seed, channel.CLOCK / 4),
        ".options method=gear",
        *channel.sampled_record(end, "record.txt"),
    ])


def spreads(time, out, edges):
    """Spread of the three codes after each change, from out at the conversion instants."""
    instants = np.array([[(edge + offset) * channel.CLOCK for offset in CONVERSIONS] for edge in edges])
    if instants.max() > time[-1]:
        raise MeasureError("the record ends before the last conversion")
    codes = np.floor((np.interp(instants, time, out) - fft.LOW) / fft.LSB)
    return codes.max(axis=1) - codes.min(axis=1)


def main(run):
    order, levels, edges = plan()
    for corner in CORNERS:
        params = channel.read_params(os.path.join(run, corner, "params.json"))
        folder = os.path.join("build", "model-pulse", corner)
        os.makedirs(folder, exist_ok=True)
        channel.run(record_deck(params, params["vdd"], order, levels, edges, SEED), "record", folder)
        time, columns = read_wrdata(os.path.join(folder, "record.txt"), ["v(out)"])
        spread = spreads(time, columns["v(out)"], edges)
        print(f"{corner}: model, {len(edges)} changes, noise {params['noise'] * 1e6:.4g} uV rms, "
              "an estimate from .noise")
        figure(f"{corner}_spread_2lsb_share", float(np.mean(spread >= 2)))
        figure(f"{corner}_spread_2lsb_changes", int(np.sum(spread >= 2)))
        figure(f"{corner}_largest_spread_lsb", int(spread.max()))
        figure(f"{corner}_expected_share", noise.spread_probability(params["noise"]))


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise MeasureError("usage: python3 -m analysis.record RUN_FOLDER")
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"record: {error}")
