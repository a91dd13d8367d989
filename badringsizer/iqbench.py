"""The iq bench: lag of Q behind I in one mismatch sample of the whole VCO, at the typical corner's band code and
528 MHz vctrl."""

import argparse
import json
import sys
from pathlib import Path

from . import command, kit, tunebench
from .tunebench import Run, TuneBenchError

DESIGN = Path("design/ring_vco.json")
TARGET_MHZ = tunebench.LOCK_POINTS[1]
TOLERANCE = 0.02          # each sample must run within 2 % of 528 MHz
TRIMS = 2                 # vctrl retrims of a sample off frequency
VCTRL_RANGE = (0.2, 1.0)


class IqBenchError(RuntimeError):
    pass


def sample_ns():
    """Simulated ns of one sample at most: the first run and every retrim."""
    return (TRIMS + 1) * (tunebench.START + tunebench.WINDOW) * 1e9


def load_typical(path=DESIGN):
    path = Path(path)
    if not path.is_file():
        raise IqBenchError(f"{path} is missing; run 'python -m badringsizer size' to make it")
    try:
        typical = json.loads(path.read_text())["typical"]
        code, vctrl, kvco = int(typical["code"]), float(typical["vctrl"]), float(typical["kvco_mhz_per_v"])
    except (ValueError, KeyError, TypeError) as error:
        raise IqBenchError(f"{path} holds no typical code, vctrl and kvco ({error}); "
                           f"run 'python -m badringsizer tune --store' to store them") from None
    if not 0 <= code < tunebench.CODES or kvco <= 0:
        raise IqBenchError(f"{path}: typical code {code} or kvco {kvco} is out of range")
    return code, vctrl, kvco


def within(frequency, target=TARGET_MHZ, tolerance=TOLERANCE):
    return frequency is not None and abs(frequency / target - 1) <= tolerance


def retrim(vctrl, frequency, kvco, target=TARGET_MHZ):
    """vctrl moved along the typical slope toward the target; None where the move leaves the control window."""
    moved = vctrl + (target - frequency) / kvco
    return moved if VCTRL_RANGE[0] <= moved <= VCTRL_RANGE[1] else None


def measure(folder, code, vctrl, kvco, header, netlist, nominal=1.2, step="20p", log=print, trims=TRIMS):
    """Runs the sample at the stored vctrl and, while it runs more than 2 % off 528 MHz, at a retrimmed vctrl,
    each run as long as one of the tune bench's. Returns the figures of the last run; iq_error_deg only where
    that run lies within 2 %."""
    figures = {}
    for attempt in range(trims + 1):
        run = Run(vctrl, nominal, tunebench.START + tunebench.WINDOW)
        try:
            record, = tunebench.simulate(folder, f"iq{attempt}", [run], code, header, netlist, step, log)
        except TuneBenchError as error:
            raise IqBenchError(str(error)) from None
        frequency, drift = tunebench.run_frequency(record, run)
        if frequency is None:
            raise IqBenchError(f"the ring did not run at code {code} and vctrl = {vctrl:.4f} V")
        figures = {"f_mhz": frequency, "vctrl_v": vctrl, "trims": attempt, "drift_pct": drift}
        if within(frequency):
            try:
                figures["iq_error_deg"] = tunebench.iq_error(record.time, record.i, record.q, run.window)
            except TuneBenchError as error:
                raise IqBenchError(str(error)) from None
            return figures
        moved = retrim(vctrl, frequency, kvco)
        if moved is None:
            break
        log(f"{frequency:.1f} MHz at vctrl = {vctrl:.4f} V, retrimmed to {moved:.4f} V")
        vctrl = moved
    log(f"the sample runs at {figures['f_mhz']:.1f} MHz, over {TOLERANCE:.0%} from {TARGET_MHZ:g} MHz, "
        f"after {figures['trims']} retrims; its lag is not measured")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer.iqbench")
    command.signoff_arguments(parser, corner=False)
    parser.add_argument("--step", default="20p")
    parser.add_argument("--design", default=str(DESIGN))
    args = parser.parse_args(argv)
    command.check(args, IqBenchError, corner=False)
    code, vctrl, kvco = load_typical(args.design)

    def log(line):
        print(line, file=sys.stderr, flush=True)

    figures = measure(args.dir, code, vctrl, kvco, Path(args.header).resolve(), Path(args.netlist).resolve(),
                      args.vdd, args.step, log)
    tunebench.report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (IqBenchError, kit.KitError) as error:
        print(f"iqbench: {error}", file=sys.stderr)
        sys.exit(1)
