"""Running ngspice from a command bench: decks on the sign-off header and netlist."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix)", re.IGNORECASE)


class SimulationError(Exception):
    """An ngspice run that failed or printed an error."""


class Corner:
    """The corner that signoff hands to a command bench through its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).read_text()
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.vsc = float(environ.get("SIGNOFF_VSC", "2.5"))


def run_deck(corner, name, body, levels=(), timeout=3600):
    """Write header, cells, levels and body as NAME.sp in the corner's folder, run it.

    The body is a deck without title, models or cells; levels are the project's SPICE files
    of the levels above the cells. Returns the log. A non-zero exit, an error line or a
    time-out is a SimulationError.
    """
    above = "".join(Path(level).read_text() + "\n" for level in levels)
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner.name}\n{corner.header}\n{corner.netlist}\n{above}"
                    f"{body}\n.end\n")
    log = corner.folder / f"{name}.log"
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.folder,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice did not finish in {timeout} s") from error
    text = run.stdout + run.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if FATAL.search(line)
           and "warning" not in line.lower()]
    if run.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed (exit {run.returncode}); "
                              + "; ".join(bad[:3]) + f"; see {log}")
    return text


def figures(text):
    """The 'name = number' lines of a log, in order, as (name, value)."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def deck_body(path):
    """A project deck without its title line and .end, to run on another header."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with its scale suffix (120f, 4.7meg, 1e-9) as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SimulationError(f"'{text}' is no SPICE number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale
