import math
import os
import sys

import numpy as np

from analysis.measure import MeasureError, figure

RECORD = 4096
BITS = 10
LSB = 0.5 / 1024
LOW = 0.25


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, int(math.isqrt(number)) + 1))


def quantise(values, lsb=LSB, origin=LOW, bits=BITS):
    """Ideal quantiser: codes 0 to 2**bits - 1, returned as the voltage at the middle of each code."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("record holds values that are not finite")
    codes = np.clip(np.floor((values - origin) / lsb), 0, 2 ** bits - 1)
    return origin + (codes + 0.5) * lsb


def spectrum(record, cycles):
    """SINAD, SFDR and ENOB of a coherent record of RECORD samples holding a prime number of cycles.

    No window is applied, so the tone must lie in exactly one bin, and the largest bin must be the
    one that the cycle count names.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) != RECORD:
        raise MeasureError(f"record of {record.size} samples, expected {RECORD}")
    if not np.all(np.isfinite(record)):
        raise MeasureError("record holds values that are not finite")
    if not (isinstance(cycles, (int, np.integer)) and 0 < cycles < RECORD // 2 and is_prime(int(cycles))):
        raise MeasureError(f"{cycles!r} cycles is not a prime count below {RECORD // 2}")

    power = np.abs(np.fft.rfft(record - np.mean(record))) ** 2 / RECORD ** 2
    power[1:-1] *= 2
    power[0] = 0.0
    tone = int(np.argmax(power))
    if tone != cycles:
        raise MeasureError(f"the tone is in bin {tone}, not in bin {cycles}")

    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    if signal <= 0 or np.sum(rest) <= 0:
        raise MeasureError("record has no tone or no noise to compare")
    sinad = 10 * math.log10(signal / np.sum(rest))
    return {
        "sinad_db": sinad,
        "sfdr_db": 10 * math.log10(signal / np.max(rest)),
        "enob": (sinad - 1.76) / 6.02,
        "spur_bin": int(np.argmax(rest)),
    }


def read_record(path):
    """One sample a line, in volts."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            try:
                values.append(float(line))
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
    return np.array(values)


def report(record, cycles):
    result = spectrum(quantise(record), cycles)
    figure("sinad_db", result["sinad_db"])
    figure("sfdr_db", result["sfdr_db"])
    figure("enob", result["enob"])
    return result


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3:
            raise MeasureError("usage: python3 -m analysis.fft RECORD CYCLES")
        try:
            count = int(sys.argv[2])
        except ValueError:
            raise MeasureError(f"cycle count {sys.argv[2]!r} is not a whole number") from None
        report(read_record(sys.argv[1]), count)
    except MeasureError as error:
        sys.exit(f"fft: {error}")
