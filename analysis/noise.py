import math
import os
import re
import sys

import numpy as np

from analysis.measure import MeasureError, figure

LSB = 0.5 / 1024
CONVERSIONS = 3
SPREAD = 2
PHASES = 2000


def read_noise(text):
    """The noise figure in uV rms from the noise bench's output; exactly one must be printed."""
    values = []
    for line in text.splitlines():
        match = re.match(r"\s*noise_uv\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise MeasureError(f"unparsed noise line: {line.strip()}") from None
    if len(values) != 1:
        raise MeasureError(f"expected one noise_uv line, found {len(values)}")
    if not (math.isfinite(values[0]) and values[0] >= 0):
        raise MeasureError(f"noise of {values[0]} uV")
    return values[0]


def normal_cdf(x):
    return 0.5 * (1 + np.vectorize(math.erf)(x / math.sqrt(2)))


def spread_probability(sigma, lsb=LSB, conversions=CONVERSIONS, spread=SPREAD, phases=PHASES):
    """Chance that the codes of independent conversions spread over `spread` LSB or more.

    Each conversion adds Gaussian noise of sigma (V rms) to one input, whose position within its
    code is uniform. The codes stay within spread - 1 of each other only if they all fall in one
    window of `spread` adjacent codes; windows that overlap are counted once by subtracting those
    of spread - 1 codes.
    """
    if not (math.isfinite(sigma) and sigma >= 0 and lsb > 0):
        raise MeasureError(f"noise of {sigma!r} V rms with a step of {lsb!r} V")
    if spread < 2 or conversions < 2:
        raise MeasureError("a spread needs two conversions and a window of two codes or more")
    if sigma == 0:
        return 0.0
    scale = sigma / lsb
    reach = int(math.ceil(8 * scale)) + spread + 1
    codes = np.arange(-reach, reach + 1)
    phase = (np.arange(phases) + 0.5) / phases
    edges = normal_cdf((codes[None, :] - phase[:, None]) / scale)
    per_code = np.diff(edges, axis=1)

    def within(width):
        kernel = np.ones(width)
        windows = np.array([np.convolve(row, kernel, mode="valid") for row in per_code])
        return np.sum(windows ** conversions, axis=1)

    together = within(spread) - within(spread - 1)
    return float(max(0.0, 1.0 - np.mean(together)))


def monte_carlo(sigma, changes, seed, lsb=LSB, conversions=CONVERSIONS, spread=SPREAD):
    """The same chance counted over random changes, for a cross-check."""
    rng = np.random.default_rng(seed)
    phase = rng.uniform(0, 1, changes)[:, None]
    codes = np.floor(phase + rng.normal(0, sigma / lsb, (changes, conversions)))
    return float(np.mean(codes.max(axis=1) - codes.min(axis=1) >= spread))


def main(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        noise = read_noise(handle.read()) * 1e-6
    probability = spread_probability(noise)
    print(f"spread probability per change, an estimate from .noise: 1 in {1 / probability:.4g}"
          if probability > 0 else "spread probability per change is zero")
    figure("spread_probability", probability)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"noise: {error}")
