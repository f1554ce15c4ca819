"""Running ngspice decks from command benches and reading their printed figures."""

import os
import re
import subprocess
from pathlib import Path

from .waveform import MeasurementError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# Settings that signoff gives its own decks; command benches must use the same.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
"""


def signoff_environment():
    """Header, netlist, run folder and corner that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("not run by signoff, missing " + ", ".join(missing))
    environment = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environment[name]).is_file():
            raise MeasurementError(f"{name} names no file: {environment[name]}")
    return environment


def parse_figures(text):
    """Every 'name = number' line of an ngspice log, the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def run_deck(deck_text, folder, name, timeout=3600, may_fail=()):
    """Write and run one deck in folder; return its figures, or raise on any ngspice error.

    A measure named in may_fail may fail without voiding the run; the deck gives it a value
    beforehand that the caller reads as not found.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Two threads can share a folder, so the settings file is replaced whole and only when it differs.
    spiceinit = folder / ".spiceinit"
    if not spiceinit.is_file() or spiceinit.read_text() != SPICEINIT:
        staging = folder / f".spiceinit.{name}"
        staging.write_text(SPICEINIT)
        staging.replace(spiceinit)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
            timeout=timeout, check=False,
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "fatal error" in text.lower():
        raise MeasurementError(f"ngspice failed on {deck}, see {log}")
    allowed = tuple(f"error: measure  {measure.lower()} " for measure in may_fail)
    for line in text.splitlines():
        lowered = line.lower()
        if allowed and lowered.startswith(allowed):
            continue
        if lowered.startswith("error") or "singular matrix" in lowered or "timestep too small" in lowered:
            raise MeasurementError(f"ngspice reported '{line.strip()}' in {log}")
    return parse_figures(text)
