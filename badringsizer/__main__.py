import argparse
import sys

from . import delay_cell, ring_vco

PASSED_ON = {
    "tables": ("gmid", "main_tables"),
    "lookup": ("gmid", "main_lookup"),
    "plots": ("gmid", "main_plot"),
    "pelgrom": ("mismatch", "main_pelgrom"),
    "headroom": ("headroom", "main"),
    "pushing": ("pushing", "main"),
    "proof": ("proof", "main"),
    "vi": ("vi", "main"),
    "loops": ("replica", "main"),
    "ramp": ("ramp", "main"),
    "tailfault": ("tailfault", "main"),
    "presets": ("presets", "main"),
    "loopgain": ("loopgain", "main"),
    "tune": ("tune", "main"),
    "rccheck": ("rccheck", "main"),
}

# every error a command knows how to explain in one line
KNOWN_ERRORS = ("antenna.AntennaError", "budget.BudgetError", "corebench.CoreBenchError", "delay_cell.SizingError",
                "gmid.GmidError", "handmodel.HandModelError", "headroom.HeadroomError", "kit.KitError",
                "mismatch.MismatchError", "ngspice.SimulationError", "pnoise.PnoiseError", "proof.ProofError",
                "pushing.PushingError", "rate.RateError", "replica.ReplicaError", "vi.ViError", "views.ViewError",
                "ramp.RampError", "tailfault.TailFaultError", "presets.PresetError", "loopgain.LoopGainError",
                "control_cells.ControlCellError", "controlbench.ControlBenchError", "tunebench.TuneBenchError",
                "tune.TuneError", "rccheck.RcCheckError")


def known_errors():
    import importlib
    classes = []
    for name in KNOWN_ERRORS:
        module, error = name.split(".")
        classes.append(getattr(importlib.import_module(f"badringsizer.{module}"), error))
    return tuple(classes)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in PASSED_ON:
        import importlib
        module, function = PASSED_ON[argv[0]]
        handler = getattr(importlib.import_module(f"badringsizer.{module}"), function)
        if module == "gmid":
            return handler(argv[1:], prog=f"python -m badringsizer {argv[0]}")
        return handler(argv[1:])

    parser = argparse.ArgumentParser(prog="python -m badringsizer",
                                     epilog="also: " + ", ".join(PASSED_ON) + " (each takes --help)")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="first hand sizing of the ring core")
    sizing.add_argument("--out", default="design/ring_vco.json")
    commands.add_parser("views", help="write the sizes into the xschem schematics")
    rating = commands.add_parser("rate", help="seconds per simulated ns of a ring-core or whole-VCO netlist")
    rating.add_argument("netlist")
    rating.add_argument("--ns", type=float, default=20)
    rating.add_argument("--step", default="5p", help="print step, which sets ngspice's largest time step")
    rating.add_argument("--cell", default="ring_core", help="ring_core_c for the capacitance-only copy, ring_vco for the whole cell")
    args = parser.parse_args(argv)

    if args.command == "size":
        design = ring_vco.size()
        design.update(ring_vco.measured_entries(args.out))
        delay_cell.write(design, args.out)
        for key, value in design["predictions"].items():
            print(f"{key} = {value}")
        print(f"headroom_margin_v = {design['headroom']['margin']}")
    elif args.command == "views":
        from . import views
        views.main(["design/ring_vco.json", "xschem"])
    elif args.command == "rate":
        from . import rate
        result = rate.measure(args.netlist, args.ns, step=args.step, cell=args.cell)
        for key, value in result.items():
            print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except known_errors() as error:
        sys.exit(f"error: {error}")
