import os
import sys

from analysis.measure import MeasureError, code_spread, crossings, figure, quantise, read_wrdata, spread, value_at

CHANGES = 8
CONVERSIONS = 3
HOLD_DELAY = 5e-9
LSB = 0.5 / 1024


def samples(time, hold, bottom, track):
    """Held samples, v(hold) - v(hold_bottom) just after each fall of track, grouped by change."""
    threshold = 0.5 * max(track)
    instants = crossings(time, track, threshold, "fall")
    if len(instants) != CHANGES * CONVERSIONS:
        raise MeasureError(f"{len(instants)} conversions, expected {CHANGES * CONVERSIONS}")
    held = [value_at(time, hold, when + HOLD_DELAY) - value_at(time, bottom, when + HOLD_DELAY) for when in instants]
    return [held[index:index + CONVERSIONS] for index in range(0, len(held), CONVERSIONS)]


def hold_spread(groups):
    """Largest analog spread of the held samples within one change, in LSB."""
    if not groups:
        raise MeasureError("no conversions to compare")
    return max(spread(group) for group in groups) / LSB


def main(folder):
    time, columns = read_wrdata(os.path.join(folder, "pulse.txt"), ["v(hold)", "v(hold_bottom)", "v(track)"])
    groups = samples(time, columns["v(hold)"], columns["v(hold_bottom)"], columns["v(track)"])
    codes = [[quantise(value) for value in group] for group in groups]
    for number, (group, values) in enumerate(zip(codes, groups)):
        held = " ".join(f"{value * 1e3:.4f}" for value in values)
        print(f"change {number}: codes " + " ".join(str(code) for code in group) + f", held {held} mV")
    figure("code_spread_lsb", code_spread(codes))
    figure("hold_spread_lsb", hold_spread(groups))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"pulse: {error}")
