"""Simulated nanoseconds that each bench deck may spend in transients, per run."""

import re
from pathlib import Path

BUDGET_NS = {
    "core": 94,
    "crossing": 0,
    "pnoise": 600,
    "converter": 16,
    "control": 0,
    # the deck holds one run; tunebench.point_ns() gives a point's runs, which this budget also holds
    "tune": 331,
    # both bias loops settle from the supply ramp by 175 ns (ss, 85 C), and the kick comes after them
    "startup": 200,
}

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class BudgetError(ValueError):
    pass


def parse_time(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise BudgetError(f"cannot read the time {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def transient_ns(deck_text):
    """Sum of the stop times of every tran statement in a deck, in ns."""
    total = 0.0
    for line in deck_text.splitlines():
        words = line.split()
        if not words or words[0].lower() not in ("tran", ".tran"):
            continue
        if len(words) < 3:
            raise BudgetError(f"tran line without a stop time: {line!r}")
        total += parse_time(words[2]) * 1e9
    return total


def check(bench_dir):
    results = {}
    for deck in sorted(Path(bench_dir).glob("*.sp")):
        name = deck.stem
        if name not in BUDGET_NS:
            raise BudgetError(f"bench {name} has no budget")
        spent = transient_ns(deck.read_text())
        if spent == 0 and BUDGET_NS[name] > 0:
            raise BudgetError(f"bench {name} runs no transient")
        if spent > BUDGET_NS[name] + 1e-6:
            raise BudgetError(f"bench {name} simulates {spent:g} ns, over its budget of {BUDGET_NS[name]} ns")
        results[name] = spent
    if not results:
        raise BudgetError(f"no bench decks in {bench_dir}")
    return results


# COST OF A SIGN-OFF RUN

def span_minutes(folder):
    """Minutes from the oldest to the newest file under a run folder, the time the run held its core."""
    moments = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(moments) < 2:
        raise BudgetError(f"{folder} holds too few files to time it")
    return (max(moments) - min(moments)) / 60


def run_cost(run):
    """{bench: (runs, core-minutes)} from the point and sample folders of a sign-off run, and
    {fault: wall minutes} from its fault folders."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise BudgetError(f"{spec} is missing; run 'signoff run signoff/ring_vco.toml' to make it")
    benches = {}
    for bench in sorted(entry for entry in spec.iterdir() if entry.is_dir()):
        points = [entry for entry in bench.iterdir() if entry.is_dir()]
        if points:
            benches[bench.name] = (len(points), sum(span_minutes(point) for point in points))
    faults = {}
    for fault in sorted(entry for entry in (Path(run) / "faults").glob("*") if entry.is_dir()):
        if not fault.name.startswith("clean-"):
            faults[fault.name] = span_minutes(fault)
    return benches, faults


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m badringsizer.budget")
    parser.add_argument("--run", default="build/signoff/ring_vco")
    args = parser.parse_args(argv)
    benches, faults = run_cost(args.run)
    for name, (count, minutes) in benches.items():
        print(f"{name}: {count} runs, {minutes:.1f} core-minutes")
    for name, minutes in faults.items():
        print(f"fault {name}: {minutes:.1f} minutes of wall time")
    return 0


if __name__ == "__main__":
    import sys
    try:
        sys.exit(main())
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
