"""Arguments that signoff hands a command bench through its environment."""

import math
import os
from pathlib import Path


def signoff_arguments(parser, corner=True):
    if corner:
        parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
        parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))


def check(args, error, corner=True):
    """Raises error for an argument that neither signoff nor the caller gave, and for a missing file."""
    for name in ("corner", "header", "netlist", "dir") if corner else ("header", "netlist", "dir"):
        if getattr(args, name) is None:
            raise error(f"no {name}: run under 'signoff run' or give --{name}")
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            raise error(f"{path} is missing")
    if corner and math.isnan(args.temp):
        raise error("no temperature: run under 'signoff run' or give --temp")
