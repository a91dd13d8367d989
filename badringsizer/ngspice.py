"""Batch ngspice runs through spicelib, one folder and one thread a run."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .kit import kit_path

TEMPLATES = Path(__file__).parent / "templates"
KIT = "ihp-sg13g2"
TIMEOUT = 600
ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)

# spicelib asks ngspice for KiCad/LTspice/PSPICE compatibility by default, which changes how the kit's
# model expressions are read; the kit needs ngspice's own behaviour.
NGspiceSimulator.set_compatibility_mode(None)


class SimulationError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    template: str
    context: dict = field(default_factory=dict)
    seed: int = 1


@dataclass
class Result:
    name: str
    folder: Path
    raw: Path
    log: Path
    printed: dict

    def traces(self, *names):
        try:
            data = RawRead(self.raw, traces_to_read=list(names), verbose=False)
            return {name: data.get_wave(name) for name in names}
        except Exception as error:
            raise SimulationError(f"run {self.name}: cannot read {', '.join(names)} from {self.raw} ({error})") from error


def kit_root(kit=KIT):
    root = kit_path(kit)
    spiceinit = root / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"kit {kit} not found under {root.parent} (no {spiceinit})")
    return root


def render(template, context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    try:
        return environment.get_template(template).render(**context)
    except jinja2.TemplateError as error:
        raise SimulationError(f"template {template}: {error}") from error


PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def run(job, root, kit=KIT, timeout=TIMEOUT):
    """Runs one job in root/NAME and returns its raw file, log and every 'name = value' it printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    installed = kit_root(kit)
    folder = Path(root).resolve() / job.name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = (installed / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + f"\nset num_threads=1\nset rndseed={job.seed}\n")
    deck = folder / "deck.sp"
    # the rndseed variable alone does not repeat agauss draws in ngspice 45; the seed option does
    title, _, body = render(job.template, job.context).partition("\n")
    deck.write_text(f"{title}\n.options seed={job.seed}\n{body}")

    environment = {**os.environ, "PDK": kit, "PDK_ROOT": str(installed.parent), "OMP_NUM_THREADS": "1"}
    output = folder / "stdout.txt"
    try:
        with open(output, "w") as handle:
            code = subprocess.run(NGspiceSimulator.spice_exe + ["-b", "-o", str(folder / "deck.log"),
                                  "-r", str(folder / "deck.raw"), str(deck)],
                                  cwd=folder, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=timeout).returncode
    except subprocess.TimeoutExpired:
        raise SimulationError(f"run {job.name} timed out after {timeout} s; log {folder / 'deck.log'}") from None

    log = folder / "deck.log"
    text = (log.read_text(errors="replace") if log.is_file() else "") + output.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"run {job.name} ended with {code}; log {log}")
    if ERROR_PATTERN.search(text):
        line = ERROR_PATTERN.search(text).group(0).strip()
        raise SimulationError(f"run {job.name} reported an error ({line}...); log {log}")
    return Result(job.name, folder, folder / "deck.raw", log, {k: float(v) for k, v in PRINTED.findall(text)})


def session(folder, text, timeout=TIMEOUT, kit=KIT):
    """A deck written as run.sp in its own folder and run on one thread; returns (succeeded, output). A missing
    tool or kit and a time-out raise; an ngspice error is a failed session, which the caller may retry."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    installed = kit_root(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    shutil.copy(installed / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = {**os.environ, "PDK": kit, "PDK_ROOT": str(installed.parent), "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder} took over {timeout:.0f} s") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    return result.returncode == 0 and not ERROR_PATTERN.search(output), output


def run_batch(jobs, root, workers=None, kit=KIT, timeout=TIMEOUT):
    """Runs jobs in a bounded pool; the first failure is raised once every run has ended."""
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SimulationError("two jobs share a run name")
    workers = max(1, min(workers or os.cpu_count() or 1, len(jobs) or 1))
    with ThreadPoolExecutor(workers) as pool:
        futures = {job.name: pool.submit(run, job, root, kit, timeout) for job in jobs}
    results, errors = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except SimulationError as error:
            errors.append(str(error))
    if errors:
        raise SimulationError(f"{len(errors)} of {len(jobs)} runs failed: " + "; ".join(errors[:5]))
    return results
