import os
import sys

from analysis.measure import MeasureError, code_spread, crossings, figure, quantise, read_wrdata, value_at

CHANGES = 8
CONVERSIONS = 3
HOLD_DELAY = 5e-9


def conversions(time, hold, track):
    threshold = 0.5 * max(track)
    samples = crossings(time, track, threshold, "fall")
    if len(samples) != CHANGES * CONVERSIONS:
        raise MeasureError(f"{len(samples)} conversions, expected {CHANGES * CONVERSIONS}")
    codes = [quantise(value_at(time, hold, when + HOLD_DELAY)) for when in samples]
    return [codes[index:index + CONVERSIONS] for index in range(0, len(codes), CONVERSIONS)]


def main(folder):
    time, columns = read_wrdata(os.path.join(folder, "pulse.txt"), ["v(hold)", "v(track)"])
    groups = conversions(time, columns["v(hold)"], columns["v(track)"])
    for number, group in enumerate(groups):
        print(f"change {number}: codes " + " ".join(str(code) for code in group))
    figure("code_spread_lsb", code_spread(groups))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"pulse: {error}")
