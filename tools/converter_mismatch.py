import argparse
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from badringsizer.kit import kit_path  # noqa: E402
from badringsizer.ngspice import PRINTED, session  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "signoff" / "ring_vco" / "spec" / "converter" / "tt_temp_27" / "cells.spice"
CORNERS = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}
SETTLE = 4  # input periods before the first measured edge


def header(corner, temp, seed, mismatch):
    models = kit_path() / "libs.tech" / "ngspice" / "models"
    suffix = "_mismatch" if mismatch else ""
    passive = CORNERS[corner]
    return (f"* converter, {corner}, {temp:g} C, seed {seed}\n"
            f".lib {models / 'cornerMOSlv.lib'} mos_{corner}{suffix}\n"
            f".lib {models / 'cornerRES.lib'} res_{passive}{suffix}\n"
            f".lib {models / 'cornerCAP.lib'} cap_{passive}{suffix}\n"
            f".option seed={seed}\n.temp {temp:g}\n.param vdd=1.2\n")


def keep_mismatch(netlist, patterns):
    """The netlist with mismatch turned off (mm_ok=0) on every device whose name matches none of the patterns."""
    lines = []
    for line in netlist.splitlines():
        fields = line.split()
        device = len(fields) > 5 and fields[0][0] in "Xx" and any(f.startswith(("sg13_", "cap_cmim", "rppd"))
                                                                  for f in fields[3:6])
        if device and not any(re.fullmatch(p, fields[0], re.IGNORECASE) for p in patterns):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(options, corner, seed, mismatch):
    period = 1 / options.frequency
    start, end = SETTLE * period, (SETTLE + options.periods) * period
    half = options.amplitude / 2
    lines = [header(corner, options.temp, seed, mismatch) + ".include cells.spice",
             "Vdd vdd 0 {vdd}",
             "Vbias sup 0 {vdd}",
             "Ibias sup vbn 20u",
             # the bias diode is shared by every converter of the VCO, so its own mismatch is left out unless asked
             f"XMB vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 mm_ok={int(options.bias_mismatch)}",
             f"Vinp inp 0 sin({options.common} {half} {options.frequency})",
             f"Vinn inn 0 sin({options.common} {-half} {options.frequency})",
             "XDUT vdd 0 inp inn out vbn converter",
             f"Cload out 0 {options.load}",
             ".control",
             "set num_threads=1",
             f"tran 1p {end + period:.6e} 0 2p",
             f"meas tran rail avg v(vdd) from={start:.6e} to={end:.6e}",
             "let half = rail / 2"]

    # EDGES
    # The differential input rises through zero at whole periods and falls half a period later.
    for k in range(options.periods):
        rise = start + k * period
        fall = rise + period / 2
        lines += [f"meas tran up{k} when v(out)=half rise=1 td={rise:.6e}",
                  f"meas tran down{k} when v(out)=half fall=1 td={fall:.6e}",
                  f"let late_rise{k} = up{k} - {rise:.6e}",
                  f"let late_fall{k} = down{k} - {fall:.6e}",
                  f'echo "rise{k} = $&late_rise{k}"',
                  f'echo "fall{k} = $&late_fall{k}"']

    # CURRENT, SWING AND INPUT CAPACITANCE
    lines += [f"meas tran supply avg i(Vdd) from={start:.6e} to={end:.6e}",
              f"meas tran high max v(out) from={start:.6e} to={end:.6e}",
              f"meas tran low min v(out) from={start:.6e} to={end:.6e}",
              f"let omega = 2 * pi * {options.frequency}",
              "let quadrature = cos(omega * time)",
              "let qp = i(Vinp) * quadrature",
              "let qn = i(Vinn) * quadrature",
              f"meas tran fp integ qp from={start:.6e} to={end:.6e}",
              f"meas tran fn integ qn from={start:.6e} to={end:.6e}",
              "let idd_ua = -supply * 1e6",
              "let swing_pct = 100 * (high - low) / rail",
              f"let cinp_ff = -fp / ({(end - start) / 2:.6e} * {half} * omega) * 1e15",
              f"let cinn_ff = fn / ({(end - start) / 2:.6e} * {half} * omega) * 1e15",
              'echo "idd_ua = $&idd_ua"',
              'echo "swing_pct = $&swing_pct"',
              'echo "cinp_ff = $&cinp_ff"',
              'echo "cinn_ff = $&cinn_ff"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def figures(output, options):
    values = {k: float(v) for k, v in PRINTED.findall(output)}
    rises = [values.get(f"rise{k}") for k in range(options.periods)]
    falls = [values.get(f"fall{k}") for k in range(options.periods)]
    if None in rises or None in falls:
        return None
    rise, fall = statistics.mean(rises) * 1e12, statistics.mean(falls) * 1e12
    return {"delay_ps": (rise + fall) / 2,
            "rise_ps": rise,
            "fall_ps": fall,
            "duty_pct": 50 + (fall - rise) * 1e-12 * options.frequency * 100,
            "idd_ua": values["idd_ua"],
            "swing_pct": values["swing_pct"],
            "cinp_ff": values["cinp_ff"],
            "cinn_ff": values["cinn_ff"],
            "cin_ff": (values["cinp_ff"] + values["cinn_ff"]) / 2}


def simulate(folder, netlist, text, options):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    succeeded, output = session(folder, text)
    return figures(output, options) if succeeded else None


def main():
    parser = argparse.ArgumentParser(description="converter delay, duty, current and input capacitance under "
                                                 "fixed-seed mismatch or at nominal corners")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED, help="a file that defines the subcircuit converter")
    parser.add_argument("--folder", type=Path, default=Path("build/converter_mismatch"))
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at tt; 0 runs --corners nominal")
    parser.add_argument("--first", type=int, default=1, help="first seed")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--keep", default=".*", help="comma-separated name patterns of the devices that keep mismatch")
    parser.add_argument("--bias-mismatch", action="store_true")
    parser.add_argument("--frequency", type=float, default=528e6)
    parser.add_argument("--amplitude", type=float, default=0.4, help="single-ended peak to peak (V)")
    parser.add_argument("--common", type=float, default=1.0, help="input common mode (V)")
    parser.add_argument("--load", default="20f")
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args()

    netlist = keep_mismatch(options.netlist.read_text(), options.keep.split(","))
    if options.samples:
        runs = [(f"tt_seed{s}", deck(options, "tt", s, True)) for s in range(options.first, options.first + options.samples)]
    else:
        runs = [(f"{c}_nominal", deck(options, c, 1, False)) for c in options.corners.split(",")]
    with ThreadPoolExecutor(options.workers) as pool:
        results = list(pool.map(lambda run: simulate(options.folder / run[0], netlist, run[1], options), runs))

    # REPORT
    for (name, _), result in zip(runs, results):
        if result is None:
            print(f"{name}: failed, see {options.folder / name / 'run.log'}")
            continue
        print(f"{name}: " + ", ".join(f"{k} {v:.2f}" for k, v in result.items()))
    good = [r for r in results if r]
    if options.samples and len(good) > 2:
        for key in ("delay_ps", "duty_pct", "idd_ua", "cin_ff"):
            values = [r[key] for r in good]
            print(f"{key}_mean = {statistics.mean(values):.4g}")
            print(f"{key}_sigma = {statistics.stdev(values):.4g}")
        print(f"samples = {len(good)}")
    return 0 if len(good) == len(runs) else 1


if __name__ == "__main__":
    sys.exit(main())
