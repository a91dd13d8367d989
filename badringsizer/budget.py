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
    "tune": 402,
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
