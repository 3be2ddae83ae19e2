import os
import sys

from analysis.measure import MeasureError, crossings, figure, read_wrdata, settling_time

TOLERANCE = 0.24e-3


def main(folder):
    time, columns = read_wrdata(os.path.join(folder, "wakeup.txt"), ["v(out)", "v(pd)"])
    releases = crossings(time, columns["v(pd)"], 0.5 * max(columns["v(pd)"]), "fall")
    if len(releases) != 1:
        raise MeasureError(f"expected one fall of pd, found {len(releases)}")
    figure("wakeup_us", settling_time(time, columns["v(out)"], releases[0], time[-1], TOLERANCE) * 1e6)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"wakeup: {error}")
