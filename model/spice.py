# ----------------------------------------------------------------------------
# spice.py: runs ngspice decks against the sign-off header
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# ngspice prints these for a run that did not finish, yet may still exit 0
FAILURES = (
    "Error",
    "error:",
    "timestep too small",
    "Timestep too small",
    "simulation interrupted",
    "simulation(s) aborted",
    "no such vector",
)


class SpiceError(RuntimeError):
    """A simulation that failed, aborted or printed no result."""


def environment():
    """The header and cell netlist that sign-off prepared for this corner."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SpiceError(f"{missing} is not set: run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"{path} does not exist")
    return header, netlist, workdir


def run(name, body, workdir, header, netlist, includes=(), expect=()):
    """Write NAME.sp around BODY, run it in WORKDIR, return (figures, log text)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".include {Path(extra).resolve()}" for extra in includes]
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.rstrip() + "\n.end\n")
    return _simulate(name, deck.name, workdir, expect)


def run_deck(name, deck, workdir, header, netlist, include, expect=()):
    """Run a committed deck in WORKDIR beside the two files that it includes.

    corner.inc carries the corner's models and cells and INCLUDE (name: lines)
    the run's own presets and stimuli, so the deck itself stays as committed.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SpiceError(f"{name}: the deck {deck} does not exist")
    (workdir / "corner.inc").write_text(f"* corner of this run\n.include {Path(header).resolve()}\n"
                                        f".include {Path(netlist).resolve()}\n")
    for file_name, lines in include.items():
        (workdir / file_name).write_text("\n".join(lines).rstrip() + "\n")
    return _simulate(name, str(deck), workdir, expect)


def _simulate(name, deck, workdir, expect):
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    log = workdir / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")

    problems = [line.strip() for line in text.splitlines()
                if any(word in line for word in FAILURES) and "Warning" not in line]
    if result.returncode != 0 or problems:
        summary = "; ".join(problems[:3]) or f"exit code {result.returncode}"
        raise SpiceError(f"{name}: {summary} (see {log})")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SpiceError(f"{name}: no value printed for {', '.join(missing)} (see {log})")
    return figures, text
