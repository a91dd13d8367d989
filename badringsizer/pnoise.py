import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

OFFSET = 1e6            # Hz
SETTLE = 20e-9          # s, start-up left out of the record
HYSTERESIS = 0.2        # of the peak differential voltage
MIN_PERIODS = 40        # fewer give too few spans to fit the growth
SPANS = 12
WAVEFORM = "pnoise.txt"


class PnoiseError(ValueError):
    pass


def phase_noise_dbc_hz(frequency, period_jitter, offset=OFFSET):
    """L at the offset for white noise, from the rms period jitter."""
    if frequency <= 0 or period_jitter <= 0:
        raise PnoiseError(f"phase noise needs a positive frequency and jitter, got {frequency:g} Hz and {period_jitter:g} s")
    return 10 * math.log10(frequency ** 3 * period_jitter ** 2 / offset ** 2)


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise PnoiseError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PnoiseError(f"{path} is not two columns of numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise PnoiseError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not time and voltage")
    times, values = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(np.diff(times) <= 0):
        raise PnoiseError(f"{path} has times out of order or values that are not finite")
    return times, values


def rising_crossings(times, values, settle=SETTLE, hysteresis=HYSTERESIS):
    """Times at which the values rise through zero, linearly interpolated, after the settling time."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    kept = times >= settle
    times, values = times[kept], values[kept]
    if times.size < 2:
        raise PnoiseError(f"the record ends before {settle * 1e9:g} ns")
    level = hysteresis * np.max(np.abs(values))

    # a rise counts only once the signal has gone below -level since the last one
    candidates = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    crossings, armed = [], False
    low = np.flatnonzero(values < -level)
    for index in candidates:
        if not armed:
            armed = low.size > 0 and low[0] <= index
        if armed:
            before, after = values[index], values[index + 1]
            fraction = -before / (after - before)
            crossings.append(times[index] + fraction * (times[index + 1] - times[index]))
            armed = False
            low = low[low > index]
    return np.array(crossings)


def accumulated_jitter(crossings, span):
    """rms of the time over span periods about its mean."""
    crossings = np.asarray(crossings, dtype=float)
    lengths = crossings[span:] - crossings[:-span]
    if lengths.size < 2:
        raise PnoiseError(f"{crossings.size} crossings hold too few spans of {span} periods")
    return float(np.std(lengths, ddof=1))


def growth_slope(crossings):
    """Slope of log accumulated jitter against log span; 0.5 for white noise."""
    periods = len(crossings) - 1
    if periods < MIN_PERIODS:
        raise PnoiseError(f"{periods} periods are too few to fit the growth of the jitter, {MIN_PERIODS} are needed")
    spans = np.unique(np.round(np.geomspace(1, periods // 8, SPANS)).astype(int))
    jitter = [accumulated_jitter(crossings, span) for span in spans]

    # long spans rest on fewer independent windows, so they weigh less
    weights = np.sqrt(periods / spans)
    return float(np.polyfit(np.log(spans), np.log(jitter), 1, w=weights)[0])


def figures(crossings, offset=OFFSET):
    crossings = np.asarray(crossings, dtype=float)
    periods = np.diff(crossings)
    if periods.size < MIN_PERIODS:
        raise PnoiseError(f"{periods.size} periods are too few to fit the growth of the jitter, {MIN_PERIODS} are needed")
    frequency = 1 / np.mean(periods)
    jitter = float(np.std(periods, ddof=1))
    return {
        "pn_1mhz_dbc_hz": phase_noise_dbc_hz(frequency, jitter, offset),
        "f_mhz": frequency / 1e6,
        "jitter_fs": jitter * 1e15,
        "jitter_slope": growth_slope(crossings),
        "periods": periods.size,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer.pnoise")
    parser.add_argument("waveform", nargs="?", default=WAVEFORM,
                        help="time and differential voltage of cell 1, relative to $SIGNOFF_DIR")
    parser.add_argument("--settle", type=float, default=SETTLE, help="s")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.waveform
    try:
        times, values = read_waveform(path)
        result = figures(rising_crossings(times, values, args.settle))
    except PnoiseError as error:
        print(f"pnoise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
