import os
import sys

from analysis.measure import MeasureError, crossings, figure, read_wrdata, settling_time

TOLERANCE = 0.24e-3
FINAL_DELAY = 2e-6


def connects(time, columns, threshold):
    """Connect times of the full-range changes: channel 1 in, then channel 0 back."""
    up = crossings(time, columns["v(sw1)"], threshold, "rise")
    down = crossings(time, columns["v(sw0)"], threshold, "rise")
    if len(up) != 1 or len(down) != 2:
        raise MeasureError(f"expected one connect of channel 1 and two of channel 0, found {len(up)} and {len(down)}")
    return {"up": up[0], "down": down[1]}


def main(folder):
    time, columns = read_wrdata(os.path.join(folder, "settle.txt"), ["v(out)", "v(sw0)", "v(sw1)"])
    threshold = 0.5 * max(columns["v(sw0)"])
    results = {}
    for name, start in connects(time, columns, threshold).items():
        results[name] = settling_time(time, columns["v(out)"], start, start + FINAL_DELAY, TOLERANCE)
        figure(f"settling_{name}_ns", results[name] * 1e9)
    figure("settling_ns", max(results.values()) * 1e9)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"settle: {error}")
