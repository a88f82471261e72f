# ----------------------------------------------------------------------------
# spice.py    ngspice runs of the model's block decks
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class SpiceError(RuntimeError):
    pass


def read_figures(text, names):
    """Return the named figures printed as 'name = number', all or none."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"unreadable value for {match.group(1)}: {line.strip()}")
        if value != value:
            raise SpiceError(f"{match.group(1)} is not a number")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError("missing from the ngspice output: " + ", ".join(missing))
    return found


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

LEVELS = ["cells/tia.spice", "cells/antler_sustain.spice", "benches/models/bvd_resonator.spice",
          "benches/models/tia_bench.spice", "benches/models/flop_load.spice"]


def level_text(root=ROOT):
    """Levels above the leaf cells, without their own includes of the leaves."""
    parts = []
    for name in LEVELS:
        text = (Path(root) / name).read_text()
        lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
        parts.append("\n".join(lines))
    return "\n".join(parts) + "\n"


def build_deck(deck, header, netlist, levels):
    """The deck's title line, then the corner, the cells and the levels."""
    lines = Path(deck).read_text().splitlines()
    start = 0
    while start < len(lines) and lines[start].startswith("*"):
        start += 1
    title = lines[:start] or ["* " + Path(deck).name]
    body = lines[start:]
    preamble = [f".include {header}", f".include {netlist}", f".include {levels}"]
    return "\n".join(title + preamble + body) + "\n"


def run_deck(deck, names, workdir, header, netlist, levels):
    """Run one block deck in workdir and return its named figures."""
    workdir = Path(workdir)
    stem = Path(deck).stem
    path = workdir / f"{stem}.sp"
    path.write_text(build_deck(deck, header, netlist, levels))
    # ngspice's notes on stderr land mid-line in a shared log and split the
    # printed figures (Design failures, note 77), so the streams are kept apart.
    log = workdir / f"{stem}.log"
    err = workdir / f"{stem}.err"
    with open(log, "w") as out, open(err, "w") as notes:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, stdout=out,
                                stderr=notes, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {path}")
    for line in text.splitlines() + err.read_text(errors="replace").splitlines():
        if re.match(r"^\s*error", line, re.IGNORECASE):
            raise SpiceError(f"{path.name}: {line.strip()}")
    return read_figures(text, names)
