import os
import sys

import numpy as np

from analysis import channel, fft
from analysis.measure import MeasureError, figure, read_wrdata

CORNERS = ("tt", "ss_cold", "ff_hot")
STEP = fft.LSB / 4


def sweep_deck(params, vdd):
    """The model with channel 0 connected, its input swept over the range in DC."""
    return "\n".join([
        "channel model: input range sweep",
        channel.model_netlist(params, 1),
        "vsrc0 src0 0 0.5",
        f"vsw0 sw0 0 {vdd}",
        "vpre pre 0 0",
        "vnoise noise 0 0",
        ".options reltol=1e-7 vntol=1e-10",
        ".control",
        f"dc vsrc0 {fft.LOW - 4 * fft.LSB:.9g} {fft.LOW + 1028 * fft.LSB:.9g} {STEP:.9g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt v(out)",
        ".endc",
        ".end",
        "",
    ])


def transitions(inputs, outputs, lsb=fft.LSB, origin=fft.LOW, bits=fft.BITS):
    """Input levels at which the ideal quantiser's code steps from k - 1 to k, for k = 1 .. 2**bits - 1."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if len(inputs) != len(outputs) or len(inputs) < 3 or np.any(np.diff(outputs) <= 0):
        raise MeasureError("the sweep's output must rise with its input")
    edges = origin + lsb * np.arange(1, 2 ** bits)
    if outputs[0] > edges[0] or outputs[-1] < edges[-1]:
        raise MeasureError("the sweep does not reach every code")
    return np.interp(edges, outputs, inputs)


def code_linearity(levels):
    """Largest DNL and endpoint INL of the codes, in LSB, from their transition levels."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 3:
        raise MeasureError("linearity needs three transitions or more")
    width = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not width > 0:
        raise MeasureError("transitions do not rise")
    dnl = np.diff(levels) / width - 1
    inl = (levels - levels[0]) / width - np.arange(len(levels))
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def main(run):
    for corner in CORNERS:
        params = channel.read_params(os.path.join(run, corner, "params.json"))
        folder = os.path.join("build", "model-linearity", corner)
        os.makedirs(folder, exist_ok=True)
        channel.run(sweep_deck(params, params["vdd"]), "sweep", folder)
        sweep, columns = read_wrdata(os.path.join(folder, "sweep.txt"), ["v(out)"])
        dnl, inl = code_linearity(transitions(sweep, columns["v(out)"]))
        print(f"{corner}: model, noiseless DC sweep, ideal 10-bit quantiser")
        figure(f"{corner}_dnl_lsb", dnl)
        figure(f"{corner}_inl_lsb", inl)


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise MeasureError("usage: python3 -m analysis.linearity RUN_FOLDER")
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"linearity: {error}")
