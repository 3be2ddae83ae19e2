import os
import sys

from analysis.measure import MeasureError, crossings, figure, read_wrdata, spread, value_at

CHANNELS = 8
READINGS = 16
GUARD = 60e-9


def readings(time, columns):
    """out - in of each connected channel, just before its switch opens and at the end."""
    threshold = 0.5 * max(columns["v(sw0)"])
    opens = sorted(when for channel in range(CHANNELS)
                   for when in crossings(time, columns[f"v(sw{channel})"], threshold, "fall"))
    instants = [when - GUARD for when in opens] + [time[-1]]
    result = []
    for when in instants:
        closed = [channel for channel in range(CHANNELS)
                  if value_at(time, columns[f"v(sw{channel})"], when) > threshold]
        if len(closed) != 1:
            raise MeasureError(f"{len(closed)} switches closed at {when:g} s")
        channel = closed[0]
        source = value_at(time, columns[f"v(src{channel})"], when)
        result.append((channel, source, value_at(time, columns["v(out)"], when) - source))
    if len(result) != READINGS:
        raise MeasureError(f"{len(result)} readings, expected {READINGS}")
    return result


def main(folder):
    names = ["v(out)"] + [f"v(src{channel})" for channel in range(CHANNELS)] + [f"v(sw{channel})" for channel in range(CHANNELS)]
    time, columns = read_wrdata(os.path.join(folder, "chanoffset.txt"), names)
    errors = readings(time, columns)
    for channel, source, error in errors:
        print(f"channel {channel} at {source:.3f} V: out - in = {error * 1e3:.4f} mV")
    low = [error for _, source, error in errors if source < 0.5]
    high = [error for _, source, error in errors if source > 0.5]
    figure("spread_low_mv", spread(low) * 1e3)
    figure("spread_high_mv", spread(high) * 1e3)
    figure("spread_mv", spread([error for _, _, error in errors]) * 1e3)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"chanoffset: {error}")
