import os
import sys

from analysis.measure import MeasureError, endpoint_inl, figure, plateau_ends, read_wrdata, saturation_margin, value_at

POINTS = 11
GUARD = 20e-9

# one-finger copies of the pair and tail devices in the bench, which see the
# terminal voltages of the buffer's own devices
DEVICES = {
    "pair_plus": "@m.xrpairp.msky130_fd_pr__pfet_01v8_lvt",
    "pair_minus": "@m.xrpairn.msky130_fd_pr__pfet_01v8_lvt",
    "tail": "@m.xrtail.msky130_fd_pr__pfet_01v8",
}
COLUMNS = ["v(out)", "v(src0)"] + [f"{device}[{quantity}]" for device in DEVICES.values() for quantity in ("vds", "vdsat")]


def plateaus(time, source):
    """Ends of the source's plateaus, two sweeps of POINTS each."""
    ends = plateau_ends(time, source, 1e-6, GUARD)
    if len(ends) != 2 * POINTS:
        raise MeasureError(f"{len(ends)} plateaus, expected {2 * POINTS}")
    return ends


def sweeps(time, source, out):
    ends = plateaus(time, source)
    points = [(value_at(time, source, when), value_at(time, out, when)) for when in ends]
    return points[:POINTS], points[POINTS:]


def margins(time, columns, when):
    """Saturation margins of the input pair (the worse device) and of the tail at one time."""
    def margin(name):
        device = DEVICES[name]
        return saturation_margin(value_at(time, columns[f"{device}[vds]"], when),
                                 value_at(time, columns[f"{device}[vdsat]"], when))
    return min(margin("pair_plus"), margin("pair_minus")), margin("tail")


def sweep_end_margins(time, columns):
    """Worst margins over both sweeps at the low and the high end of the input range."""
    ends = plateaus(time, columns["v(src0)"])
    result = {}
    for label, indices in (("low", (0, POINTS)), ("high", (POINTS - 1, 2 * POINTS - 1))):
        found = [margins(time, columns, ends[index]) for index in indices]
        result[label] = (min(pair for pair, _ in found), min(tail for _, tail in found))
    return result


def main(folder):
    time, columns = read_wrdata(os.path.join(folder, "inl.txt"), COLUMNS)
    results = []
    for name, points in zip(("others_low", "others_high"), sweeps(time, columns["v(src0)"], columns["v(out)"])):
        inputs = [point[0] for point in points]
        outputs = [point[1] for point in points]
        results.append(endpoint_inl(inputs, outputs))
        figure(f"inl_{name}_mv", results[-1] * 1e3)
    figure("inl_mv", max(results) * 1e3)

    for label, (pair, tail) in sweep_end_margins(time, columns).items():
        figure(f"pair_margin_{label}_mv", pair * 1e3)
        figure(f"tail_margin_{label}_mv", tail * 1e3)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"inl: {error}")
