# badringsizer

badringsizer sizes the 528 MHz reference loop of a band-group-1 UWB local-oscillator chain and proves every sized block in the IHP SG13G2 kit at 1.2 V. The loop is an integer-N PLL around a four-stage differential ring VCO. The sizer is a Python package that writes device sizes to `design/NAME.json`, and the schematics and layouts are built from that file. Sign-off is judged by the `signoff` command, not by checks of our own.

So far we have the whole ring VCO cell `ring_vco` and its parts: the delay cell, the ring core with its two-loop replica bias, the CML-to-CMOS converter with its dummy, the V-to-I converter and the band DAC (schematic, layout, DRC, LVS and extraction). The sizer sizes them in code, on hand models and with the control cells trimmed on their testbench, and predicts the whole cell's tuning and current. The `core`, `crossing`, `pnoise`, `converter`, `control`, `tune`, `iq` and `startup` testbenches run on the extracted cells, and the sizer keeps its own device data (gm/ID tables and Pelgrom coefficients). The four faults of the architecture are planted by patches under `tests/faults/`, which the sign-off applies to copies of the project. The charge pump and the closed loop are listed under `unbuilt:` in `signoff/pending`, with the rows the built cells miss.

## Tools

These must be on the machine before the commands below are run:

- ngspice and xschem on `PATH`
- the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), with `PDK=ihp-sg13g2` in the environment
- `signoff`, the sign-off command, installed in `/opt/signoff` and not part of this repository
- Python 3.11; both commands install the package with `pip install -e .`, which brings numpy, scipy, optuna, jinja2, spicelib, pytest, matplotlib and the klayout Python module from PyPI

xschem needs a `~/.xschem` folder, which both commands create.

## Commands

    make signoff    # size the ring core, build its views, run signoff on the default specification
    make test       # the tests

`make signoff` runs `signoff run signoff/ring_vco.toml`, which includes the locked specification `signoff/ring_vco.limits.toml`. A run takes minutes. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`, with its reason.

`make` alone builds every netlist and layout from source into `build/`. `make antenna` runs the kit's antenna deck on every layout, because `signoff` runs no antenna rules. It is our only check of something `signoff` does not judge, and CI runs it. CI runs `.ci/run`, which installs what it uses, builds, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Sizer commands

    python -m badringsizer size        # first hand sizing, writes design/ring_vco.json
    python -m badringsizer views       # writes those sizes into the xschem schematics
    python -m badringsizer tables      # gm/ID tables of both devices into build/gmid
    python -m badringsizer lookup nmos --corner tt --temp 27 --l 0.13 --vgs 0.6 --vds 0.6
    python -m badringsizer pelgrom     # Pelgrom coefficients into build/mismatch
    python -m badringsizer headroom    # Vds - Vdsat of the ring core at 1.1 V, ss, -40 C
    python -m badringsizer pushing     # frequency of the ring core at 1.1, 1.2 and 1.3 V with itail fixed
    python -m badringsizer pushing --without-body-effect   # the same, and with the input pairs' bodies on their sources
    python -m badringsizer proof       # predictions against the extracted core at five corners
    python -m badringsizer vi          # first cut of the V-to-I converter and the band DAC on the core's tuning law
    python -m badringsizer vi --write  # draws both cells from it, trims the DAC on the control testbench, writes design/control.json
    python -m badringsizer vi --compare   # predicted output current against the last sign-off run, misses beyond 15 %
    python -m badringsizer rate NETLIST [--step 20p] [--cell ring_core_c]   # seconds per simulated ns
    python -m badringsizer loops       # hand estimates of both bias loops on the gm/ID tables
    python -m badringsizer loopgain    # ac loop gain and phase margin of both bias loops at every point
    python -m badringsizer presets     # current of the power-up presets over the tuning range
    python -m badringsizer ramp --corner ss --temp -40   # both bias loops from a supply ramp, extracted core
    python -m badringsizer tailfault --itail TT27 SS85   # review finding R13 on copies of the extracted core
    python -m badringsizer tune --predict   # band code, tuning, Kvco and current of the whole VCO at 15 points, writes design/tune.json
    python -m badringsizer tune        # those predictions against the last sign-off run's tune testbench, misses beyond 15 %
    python -m badringsizer tune --plot doc/img/tuning_curves.png   # the tuning curves of that run
    python -m badringsizer tune --store   # that run's band code, 528 MHz vctrl and slope at tt, 27 C into design/ring_vco.json, where the iq testbench starts
    python -m badringsizer rate NETLIST --cell ring_vco --step 20p   # the whole VCO on the tune testbench's deck
    make rc-check                      # the tune testbench once on an RC extraction of ring_vco at tt, 27 C
    python -m badringsizer.datasheet [--bench control|tune]   # tables of a testbench from the last sign-off run
    python -m badringsizer.datasheet --spec   # every row of the locked specification against the last sign-off run
    python -m badringsizer.iqreport --histogram doc/img/iq_lags.png   # the iq testbench's 40 samples of that run
    python -m badringsizer.iqreport --probe 10   # one sample again with the ring nodes written: the ring's and the converters' share of its lag
    python3 tools/converter_mismatch.py --samples 40   # delay of the extracted converter alone under mismatch

Each command ends a missing netlist, table or tool with one line that names the command that makes it.

`doc/sizer.rst` describes the tables and the coefficients, and `doc/ring_vco.rst` the ring core, the V-to-I converter and the band DAC (Control input) and the whole cell with its tune testbench (Whole cell).

## Repository

| folder | contains |
| --- | --- |
| `badringsizer/` | the sizer package, starting with the delay-cell hand sizing |
| `xschem/` | schematics, netlisted with the kit's xschemrc into `build/`; `vi_converter` and `band_dac` are generated by `tools/control_schematics.py`, and `ring_vco` by `tools/ring_vco_schematic.py` from the instance list in `badringsizer/ring_vco.py` |
| `layout/` | layout scripts on `klayout.db` that place the kit's SG13_dev PCells and draw all wiring; `ring_core.py` also writes the same layout as `ring_core_c`, which signoff extracts with capacitance only for the noise testbench |
| `benches/` | ngspice testbenches that the sign-off rows judge; `tune.sp` is run by `python3 -m badringsizer.tunebench`, which sets its band code and runs, and by `python3 -m badringsizer.iqbench` for each mismatch sample |
| `signoff/` | sign-off configurations, the locked limits files and the pending list |
| `design/` | the sizer's output, one JSON file per block, committed; `control.json` holds the control cells' sizes, which `python -m badringsizer vi --write` trims on the testbench and `size` copies into `ring_vco.json`; `tune.json` holds the predictions that the tune testbench starts from |
| `doc/` | project documents in reStructuredText, among them our table of the design review findings |
| `tests/` | pytest tests of the sizer; `tests/faults/` holds the patches of the sign-off's faults, each a deliberate test bug |
| `tools/` | generators of committed data, such as the fit of the hand model behind the first sizing and `control_schematics.py`, which writes the two control cells' schematics and symbols; `converter_mismatch.py`, the converter's mismatch testbench, and `candidates/`, a converter studied but not drawn |

GDS, extracted netlists, waveforms and logs stay out of git. `signoff` leaves `spec/table.md` and `spec/values.csv` in the root after a run, and those are ignored too.
