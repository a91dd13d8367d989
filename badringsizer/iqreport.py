"""The iq testbench's 40 samples from a sign-off run: statistics, a histogram of the lags, and a probe that
splits a sample's lag into the ring's share and the converters'."""

import argparse
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import corebench, datasheet, ngspice, tunebench

RUN = datasheet.RUN
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
RING = ("o1p", "o1n", "o3p", "o3n")


class IqReportError(RuntimeError):
    pass


def samples(run=RUN):
    """{sample number: {figure: value}} from the iq run folders; a figure printed twice keeps the last."""
    folder = Path(run) / "spec" / "iq"
    if not folder.is_dir():
        raise IqReportError(f"{folder} is missing; run 'signoff run signoff/ring_vco.toml' to make it")
    found = {}
    for entry in folder.iterdir():
        match = SAMPLE.match(entry.name)
        if not match:
            continue
        log = entry / "command.log"
        if not log.is_file():
            raise IqReportError(f"{log} is missing")
        try:
            figures = datasheet.parse(log.read_text(errors="replace"), log)
        except datasheet.DatasheetError as error:
            raise IqReportError(str(error)) from None
        found[int(match.group(1))] = {name: values[-1] for name, values in figures.items()}
    if not found:
        raise IqReportError(f"{folder} holds no sample")
    return dict(sorted(found.items()))


def statistics(found):
    """Mean, sample sigma, mean -+ 3 sigma and the extremes of the lags; samples without a lag are counted."""
    lags = np.array([figures["iq_error_deg"] for figures in found.values() if "iq_error_deg" in figures])
    if lags.size < 2:
        raise IqReportError(f"{lags.size} of {len(found)} samples printed a lag, at least two are needed")
    mean, sigma = float(np.mean(lags)), float(np.std(lags, ddof=1))
    return {"samples": len(found), "measured": int(lags.size), "mean": mean, "sigma": sigma,
            "low": mean - 3 * sigma, "high": mean + 3 * sigma, "least": float(lags.min()),
            "greatest": float(lags.max()),
            "retrimmed": sum(1 for figures in found.values() if figures.get("trims", 0) > 0)}


def histogram(found, path, limit=2.0):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figures = statistics(found)
    lags = [values["iq_error_deg"] for values in found.values() if "iq_error_deg" in values]
    figure, axis = pyplot.subplots(figsize=(6, 3.4))
    axis.hist(lags, bins=16, color="C0")
    for value, style in ((-limit, ":"), (limit, ":"), (figures["low"], "--"), (figures["high"], "--")):
        axis.axvline(value, color="grey" if style == ":" else "C3", linestyle=style, linewidth=1)
    axis.set_xlabel("lag of Q behind I less 90 degrees (deg)")
    axis.set_ylabel("samples")
    axis.set_title(f"{figures['measured']} mismatch samples at tt, 27 C: mean {figures['mean']:+.2f}, "
                   f"sigma {figures['sigma']:.2f} deg", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    return path


# PROBE OF THE RING NODES

def probe_deck(text):
    """A sample's last deck with the ring nodes of cells 1 and 3 written beside the outputs."""
    text, count = re.subn(r"^(wrdata run0\.txt .*)$", r"\1\nwrdata ring0.txt " +
                          " ".join(f"v(xdut.{node})" for node in RING), text, flags=re.M)
    if count != 1:
        raise IqReportError("the sample's deck has no single 'wrdata run0.txt' line")
    return text


def probe(run, number, root):
    """Lag error of the whole path, of the ring from cell 1 to cell 3, and the converters' share, in degrees."""
    folder = Path(run) / "spec" / "iq" / f"tt_sample_{number}"
    decks = sorted(folder.glob("iq*/run.sp"))
    if not decks:
        raise IqReportError(f"{folder} holds no deck of the iq testbench")
    where = Path(root) / f"sample_{number}"
    where.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        if (folder / name).is_file():
            shutil.copy(folder / name, where / name)
    text = decks[-1].read_text()
    ok, _ = ngspice.session(where, probe_deck(text))
    if not ok:
        raise IqReportError(f"the probe of sample {number} failed; log {where / 'run.log'}")
    record = tunebench.read_record(where / "run0.txt")
    try:
        moments, ring = corebench.read_columns(where / "ring0.txt", RING)
    except corebench.CoreBenchError as error:
        raise IqReportError(str(error)) from None
    window = (tunebench.START, record.time[-1])
    whole = tunebench.iq_error(record.time, record.i, record.q, window)
    cells = tunebench.iq_error(moments, ring[0] - ring[1], ring[2] - ring[3], window)
    return {"iq_error_deg": whole, "ring_error_deg": cells, "converter_error_deg": whole - cells}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer.iqreport")
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--histogram", metavar="PNG", help="draw the lags of the samples")
    parser.add_argument("--probe", type=int, nargs="+", metavar="SAMPLE",
                        help="run these samples again with the ring nodes written, and split their lag")
    args = parser.parse_args(argv)
    found = samples(args.run)
    figures = statistics(found)
    print(f"{figures['measured']} of {figures['samples']} samples measured, {figures['retrimmed']} retrimmed; "
          f"mean {figures['mean']:+.3f}, sigma {figures['sigma']:.3f}, mean - 3 sigma {figures['low']:+.3f}, "
          f"mean + 3 sigma {figures['high']:+.3f} deg; least {figures['least']:+.3f}, greatest {figures['greatest']:+.3f}")
    frequencies = [values["f_mhz"] for values in found.values() if "f_mhz" in values]
    if frequencies:
        print(f"frequency {min(frequencies):.2f} to {max(frequencies):.2f} MHz")
    if args.histogram:
        print(f"wrote {histogram(found, args.histogram)}")
    for number in args.probe or []:
        parts = probe(args.run, number, tempfile.mkdtemp(prefix="iqprobe_"))
        print(f"sample {number}: " + ", ".join(f"{name} = {value:+.3f}" for name, value in parts.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (IqReportError, tunebench.TuneBenchError, ngspice.SimulationError) as error:
        print(f"iqreport: {error}", file=sys.stderr)
        sys.exit(1)
