"""Simulation rate of a ring-core netlist: wall seconds per simulated ns on one thread."""

import os
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from .kit import kit_path, missing

DECK = """* rate: ring core at tt, 27 C, one thread
.option rshunt=1e12
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
Vdd vdd 0 1.2
Iref ibias 0 20u
Itl vdd itail {itail}
Ikick 0 o1p pulse(0 50u 0.2n 0.1n 0.1n 0.3n 1)
XDUT vdd 0 ibias itail o1p o1n o2p o2n o3p o3n o4p o4n vnb vcb {cell}
* what ring_vco hangs on each ring node and the core's MIM gave up (python -m badringsizer size, converter_cap):
* two converter inputs of 8.6 fF and 14.8 fF of wiring
Cc1p o1p 0 32f
Cc1n o1n 0 32f
Cc2p o2p 0 32f
Cc2n o2n 0 32f
Cc3p o3p 0 32f
Cc3n o3n 0 32f
Cc4p o4p 0 32f
Cc4n o4n 0 32f
.control
set num_threads=1
tran {step} {stop}n
meas tran ta when v(o1p)=v(o1n) rise=2
meas tran tb when v(o1p)=v(o1n) rise=7
meas tran supply avg i(Vdd) from=ta to=tb
let f_mhz = 5 / (tb - ta) / 1e6
let idd_ma = -supply * 1e3
echo "f_mhz = $&f_mhz"
echo "idd_ma = $&idd_ma"
.endc
.end
"""


class RateError(RuntimeError):
    pass


def measure(netlist, stop_ns=20, itail=37.5e-6, step="5p", cell="ring_core"):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise RateError(missing(netlist))
    if shutil.which("ngspice") is None:
        raise RateError("ngspice not found")
    if cell == "ring_vco":
        return measure_vco(netlist, stop_ns, step)
    kit = kit_path() / "libs.tech/ngspice/.spiceinit"
    with tempfile.TemporaryDirectory(prefix="rate_") as folder:
        shutil.copy(kit, folder)
        deck = Path(folder) / "rate.sp"
        deck.write_text(DECK.format(netlist=netlist, itail=itail, stop=stop_ns, step=step, cell=cell))
        start = time.monotonic()
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
        elapsed = time.monotonic() - start
    printed = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("f_mhz", "idd_ma"):
            printed[name] = value
    if result.returncode != 0 or len(printed) < 2:
        raise RateError(f"ngspice failed on {netlist}: {result.stderr[-400:]}")
    try:
        frequency, current = float(printed["f_mhz"]), float(printed["idd_ma"])
    except ValueError:
        raise RateError(f"the ring did not oscillate for five periods in {stop_ns} ns") from None
    return {"seconds_per_ns": elapsed / stop_ns, "seconds": elapsed, "simulated_ns": stop_ns,
            "f_mhz": frequency, "idd_ma": current}


def measure_vco(netlist, stop_ns, step, code=8, vctrl=0.6):
    """The whole VCO on the tune bench's deck, one run from its operating point at tt, 27 C."""
    from . import kit, tunebench
    run = tunebench.Run(vctrl, 1.2, stop_ns * 1e-9)
    with tempfile.TemporaryDirectory(prefix="rate_") as folder:
        header = Path(folder) / "header.spice"
        header.write_text(kit.header({"process": "tt"}, 27))
        start = time.monotonic()
        try:
            record, = tunebench.simulate(folder, "rate", [run], code, header, netlist, step, log=lambda line: None)
        except tunebench.TuneBenchError as error:
            raise RateError(str(error)) from None
        elapsed = time.monotonic() - start
    frequency, _ = tunebench.run_frequency(record, run)
    if frequency is None:
        raise RateError(f"the ring did not oscillate for three periods in {stop_ns} ns")
    periods = int((run.length - tunebench.START) * frequency * 1e6) - 1
    current = tunebench.supply_current(record, run.window, periods)
    return {"seconds_per_ns": elapsed / stop_ns, "seconds": elapsed, "simulated_ns": stop_ns,
            "f_mhz": frequency, "idd_ma": current}
