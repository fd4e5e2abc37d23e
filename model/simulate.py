"""Block simulations of the model: a deck run by ngspice at the corner that signoff gives."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(Error|ERROR)\b|\berror:|Timestep too small|singular matrix|"
                     r"simulation\(s\) aborted|Simulation interrupted|no such vector|"
                     r"could not find a valid modelname|unknown subckt", re.IGNORECASE)


class SimulationError(RuntimeError):
    """A block simulation that failed or left no output."""


class Corner:
    """Header and cell netlist of one corner, as signoff hands them to a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: the model runs as a signoff command bench")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: missing")
        self.folder.mkdir(parents=True, exist_ok=True)


def deck_text(deck, corner):
    """The deck with the corner's header and cells after its title, project includes made absolute."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck}: empty deck")
    body = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not Path(fields[1]).is_absolute():
            line = f".include {ROOT / fields[1]}"
        body.append(line)
    return "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}", *body, ""])


def run(deck, corner, outputs=()):
    """Run a deck (a path from the project's root) in the corner's folder; return its log text.

    Fails on a non-zero exit, on an error line in the log, and on any expected output
    file that the run did not write.
    """
    deck = ROOT / deck
    deck_name = deck.stem
    if not deck.is_file():
        raise SimulationError(f"{deck}: no such deck")
    path = corner.folder / f"{deck_name}.sp"
    path.write_text(deck_text(deck, corner))
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)

    log_path = corner.folder / f"{deck_name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck_name}: ngspice exited with {result.returncode} ({log_path})")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{deck_name}: {line.strip()} ({log_path})")
    for output in outputs:
        if not (corner.folder / output).is_file():
            raise SimulationError(f"{deck_name}: wrote no {output} ({log_path})")
    return text
