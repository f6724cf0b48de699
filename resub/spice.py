"""Batch ngspice runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

VALUE = re.compile(r"^\s*([A-Za-z_@][\w.()\[\]#:]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERRORS = re.compile(r"^(Error|ERROR)\b|\berror\b.*:|no such vector|could not find|simulation\(s\) aborted|"
                    r"singular matrix|Timestep too small|unknown subckt|unable to find definition", re.I | re.M)


# An operating point that ngspice finds after a singular matrix, by gmin or source stepping or by its transient
# operating point, is a valid start; only a singular matrix that no such note follows fails.
RECOVERED = re.compile(r"^Warning: singular matrix:[^\n]*\n(?:(?!No\. of Data Rows|Initial Transient Solution).*\n)*?"
                       r"Note: (?:Transient op finished successfully|(?:Dynamic |True )?gmin stepping completed|"
                       r"Source stepping completed)", re.M | re.I)


class SimulationError(RuntimeError):
    pass


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(template, **values):
    return environment().get_template(template).render(**values)


def run(deck, folder, kit, wanted=(), own_startup=True):
    """Run one deck in batch ngspice with one thread and return its name = value lines.

    Without own_startup the caller's start-up file and environment are kept, as signoff sets them for a bench.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = None
    if own_startup:
        (folder / ".spiceinit").write_text(kit.spiceinit())
        environment = _environment(folder, kit)
    (folder / "deck.sp").write_text(deck)
    with open(folder / "ngspice.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu_seconds").write_text(f"{usage.ru_utime + usage.ru_stime:.2f}\n")
    log = (folder / "ngspice.log").read_text()
    if process.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {process.returncode}")
    found = ERRORS.search(RECOVERED.sub("", log))
    if found:
        text = RECOVERED.sub("", log)
        line = text[found.start():text.find("\n", found.start())]
        raise SimulationError(f"{folder}: ngspice reported '{line.strip()}'")
    return values(log, wanted, source=folder)


def finished(deck, folder, wanted=()):
    """The values of a run that this very deck finished before in the folder, or None.

    ngspice gives the same result for the same deck, so a calibration stopped part way can go on from its finished
    frames. A run that ngspice aborted fails again with its reason. A run with another deck, without its CPU time,
    or whose log reports another error is not taken.
    """
    folder = Path(folder)
    try:
        if (folder / "deck.sp").read_text() != deck:
            return None
        log = (folder / "ngspice.log").read_text()
        cpu_seconds(folder)
    except (FileNotFoundError, SimulationError):
        return None
    # the same deck stops again where ngspice stopped it before
    if "simulation(s) aborted" in log:
        reason = next((line.strip() for line in log.splitlines() if "Timestep too small" in line), "no reason given")
        raise SimulationError(f"{folder}: ngspice reported '{reason}'")
    if ERRORS.search(RECOVERED.sub("", log)):
        return None
    try:
        return values(log, wanted, source=folder)
    except SimulationError:
        return None


def cpu_seconds_under(folder):
    """CPU time of every ngspice run in a folder and the folders below it"""
    return sum(cpu_seconds(path.parent) for path in Path(folder).rglob("cpu_seconds"))


def cpu_seconds(folder):
    """CPU time of the last ngspice run in a folder"""
    try:
        return float((Path(folder) / "cpu_seconds").read_text())
    except (FileNotFoundError, ValueError):
        raise SimulationError(f"{folder}: no CPU time recorded") from None


def values(log, wanted=(), source="ngspice"):
    """Read name = value lines; any wanted name missing or unparsed fails."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, text = match[1], match[2]
        if NUMBER.match(text):
            found[name] = float(text)
        elif name in wanted:
            raise SimulationError(f"{source}: {name} = {text} is not a number")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return found


def _environment(folder, kit):
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["PDK"] = kit.name
    environment["OMP_NUM_THREADS"] = "1"
    return environment
