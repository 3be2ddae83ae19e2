import os
import sys

from analysis.measure import MeasureError, endpoint_inl, figure, plateau_ends, read_wrdata, value_at

POINTS = 11
GUARD = 20e-9


def sweeps(time, source, out):
    ends = plateau_ends(time, source, 1e-6, GUARD)
    if len(ends) != 2 * POINTS:
        raise MeasureError(f"{len(ends)} plateaus, expected {2 * POINTS}")
    points = [(value_at(time, source, when), value_at(time, out, when)) for when in ends]
    return points[:POINTS], points[POINTS:]


def main(folder):
    time, columns = read_wrdata(os.path.join(folder, "inl.txt"), ["v(out)", "v(src0)"])
    results = []
    for name, points in zip(("others_low", "others_high"), sweeps(time, columns["v(src0)"], columns["v(out)"])):
        inputs = [point[0] for point in points]
        outputs = [point[1] for point in points]
        results.append(endpoint_inl(inputs, outputs))
        figure(f"inl_{name}_mv", results[-1] * 1e3)
    figure("inl_mv", max(results) * 1e3)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"inl: {error}")
