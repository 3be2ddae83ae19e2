import os
import sys

from analysis.measure import MeasureError, crossings, figure, read_wrdata, settling_time, value_at

TOLERANCE = 0.24e-3


def ready_error(time, columns, release, threshold):
    """Distance of out from its value at the end of the record as ready first rises after release."""
    rises = [when for when in crossings(time, columns["v(ready)"], threshold, "rise") if when > release]
    if not rises:
        raise MeasureError("ready never rises after the release of pd")
    return abs(value_at(time, columns["v(out)"], rises[0]) - columns["v(out)"][-1])


def main(folder):
    time, columns = read_wrdata(os.path.join(folder, "wakeup.txt"), ["v(out)", "v(pd)", "v(ready)"])
    threshold = 0.5 * max(columns["v(pd)"])
    releases = crossings(time, columns["v(pd)"], threshold, "fall")
    if len(releases) != 1:
        raise MeasureError(f"expected one fall of pd, found {len(releases)}")
    figure("wakeup_us", settling_time(time, columns["v(out)"], releases[0], time[-1], TOLERANCE) * 1e6)
    figure("ready_error_mv", ready_error(time, columns, releases[0], threshold) * 1e3)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"wakeup: {error}")
