import argparse
import os
import signal
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

import klayout.db as db

from .kit import kit_path

TIMEOUT = 600  # s, a clean run of the ring core takes about 8 s
THREADS = 2  # klayout threads, which the deck takes from --density_thr for the antenna rules too


class AntennaError(RuntimeError):
    pass


def deck_path():
    kit = kit_path()
    return kit / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


def read_report(path, top_cell=None):
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path} is missing")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise AntennaError(f"{path} cannot be parsed: {error}") from error
    if root.tag != "report-database":
        raise AntennaError(f"{path} is not a KLayout report database")

    rules = {name.text.strip().strip("'") for name in root.iterfind("categories/category/name") if name.text}
    if not any(rule.startswith("Ant.") for rule in rules):
        raise AntennaError(f"{path} holds no antenna rules")
    if top_cell is not None and root.findtext("top-cell") != top_cell:
        raise AntennaError(f"{path} reports on cell {root.findtext('top-cell')!r}, not {top_cell!r}")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{path} has no item list")

    counts = Counter()
    for item in items.iterfind("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise AntennaError(f"{path} lists an item under unknown rule {rule!r}")
        counts[rule] += 1
    return counts


def check(gds_path, top_cell, run_dir, deck=None, timeout=TIMEOUT):
    gds_path = Path(gds_path).resolve()
    deck = Path(deck) if deck else deck_path()
    if not gds_path.is_file():
        raise AntennaError(f"{gds_path} is missing")
    if not deck.is_file():
        raise AntennaError(f"antenna deck {deck} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise AntennaError(f"{gds_path} cannot be read: {error}") from error
    if layout.cell(top_cell) is None:
        raise AntennaError(f"{gds_path} has no cell {top_cell}")

    # A report left by an earlier run must never be read as this run's result.
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{gds_path.stem}_{top_cell}_antenna.lyrdb"
    report.unlink(missing_ok=True)

    # The deck starts klayout through a shell, so a timeout ends the whole process group.
    command = [sys.executable, str(deck), f"--path={gds_path}", f"--topcell={top_cell}", "--antenna_only",
               f"--run_dir={run_dir}", f"--density_thr={THREADS}"]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise AntennaError(f"antenna deck on {top_cell} ran past {timeout} s") from None
    (run_dir / f"{gds_path.stem}_{top_cell}_antenna.out").write_text(output)
    tail = "\n".join(output.splitlines()[-8:])

    # The deck ends with 1 when its report lists violations.
    status = process.returncode
    if status not in (0, 1):
        raise AntennaError(f"antenna deck on {top_cell} ended with {status}\n{tail}")
    if not report.is_file():
        raise AntennaError(f"antenna deck on {top_cell} ended with {status} and left no report {report}\n{tail}")
    counts = read_report(report, top_cell)
    if status and not counts:
        raise AntennaError(f"antenna deck on {top_cell} ended with {status} but {report} lists no violation\n{tail}")
    return counts


def summary(cell, counts):
    total = sum(counts.values())
    line = f"{cell}: {total} antenna violation{'' if total == 1 else 's'}"
    if counts:
        line += " (" + ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items())) + ")"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer.antenna",
                                     description="kit antenna rules on layouts, each checked at the cell named "
                                                 "after its file")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--run-dir", default="build/antenna")
    parser.add_argument("--timeout", type=float, default=TIMEOUT)
    args = parser.parse_args(argv)

    status = 0
    for gds in map(Path, args.gds):
        cell = gds.stem
        try:
            counts = check(gds, cell, Path(args.run_dir) / cell, timeout=args.timeout)
        except AntennaError as error:
            print(f"{cell}: error: {error}", file=sys.stderr)
            status = 2
            continue
        print(summary(cell, counts))
        if counts:
            status = status or 1
    return status


if __name__ == "__main__":
    sys.exit(main())
