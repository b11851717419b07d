# =============================================================================
# measure/spicerun.py : runs a bench deck from a signoff command
# =============================================================================
import os
import re
import subprocess
from pathlib import Path

from .common import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# the settings that signoff gives its own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


def signoff_environment():
    """Header, netlist and run folder that signoff hands to a command."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def netlist_cells(netlist):
    names = set()
    for line in Path(netlist).read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            names.add(match.group(1).lower())
    if not names:
        raise MeasureError(f"{netlist}: no subcircuits")
    return names


def prepare_deck(deck, rundir, header, netlist):
    """Write deck into rundir with the corner header and the signed-off cells.

    The deck's own includes of those cells are dropped, as signoff drops them,
    and its other includes are taken from the project's root.
    """
    deck = ROOT / deck
    lines = deck.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{deck}: empty deck")
    cells = netlist_cells(netlist)
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = Path(match.group(1))
            if path.parent.name == "circuit" and path.stem.lower() in cells:
                continue
            if not path.is_absolute() and (ROOT / path).exists():
                line = f".include {ROOT / path}"
        body.append(line)
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    text = [lines[0], f".include {header}", f".include {netlist}"]
    text += body
    run_deck = rundir / deck.name
    run_deck.write_text("\n".join(text) + "\n")
    return run_deck


def run_ngspice(run_deck, expect, osdi=None):
    """ngspice -b in the deck's folder; fails on an error or a missing output."""
    rundir = run_deck.parent
    command = ["ngspice", "-b", run_deck.name]
    if osdi is not None:
        init = rundir / ".spiceinit"
        init.write_text(init.read_text() + f"osdi {Path(osdi).resolve()}\n")
    log = rundir / (run_deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=rundir, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, HOME=str(rundir)))
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{run_deck}: ngspice exited with {result.returncode}, see {log}")
    for pattern in ("Error", "error:", "singular matrix", "Timestep too small"):
        if pattern in text:
            raise MeasureError(f"{run_deck}: ngspice reported {pattern!r}, see {log}")
    for name in expect:
        if not (rundir / name).is_file():
            raise MeasureError(f"{run_deck}: no {name} written, see {log}")
    return rundir
