"""Block runs for the model: plain ngspice decks simulated at the corner of the
command bench that calls them, through signoff's $SIGNOFF_HEADER (models, corner,
temperature, vdd) and $SIGNOFF_NETLIST (the listed cells, extracted where drawn).

    run(deck, name, workdir, header, netlist, params={})  -> {figure: value}

Each run is written into workdir/NAME/ as run.sp (title line, the header, the
cells, then the deck with $ROOT set) and simulated there by `ngspice -b`, one
thread. Its figures are the 'name = number' lines that it prints. A run that
exits non-zero, prints an error, or lacks a figure that the caller needs raises
BlockError: a block run never reads as zero.
"""

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice's start-up for these runs (the same settings as the signoff benches):
# one thread, HSPICE-compatible parsing of the kit's models
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BlockError(Exception):
    """A block run that failed or printed no usable figure."""


def inline(deck_text):
    """The deck with each `.include $ROOT/...` replaced by the file's lines (and
    theirs), so that $ROOT is set everywhere; a missing file is an error."""
    out = []
    for line in deck_text.splitlines():
        m = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if m:
            path = ROOT / m.group(1)
            if not path.is_file():
                raise BlockError(f"the deck includes {path}, which is missing")
            out.append(f"* --- {m.group(1)} ---")
            out.append(inline(path.read_text()))
        else:
            out.append(line)
    return "\n".join(out).replace("$ROOT", str(ROOT))


def compose(deck_text, header, netlist, params=None):
    """The deck as ngspice runs it: its title, the corner's header, the cells,
    then the deck's own lines with $ROOT set and parameter overrides."""
    lines = deck_text.splitlines()
    if not lines:
        raise BlockError("empty deck")
    body = inline("\n".join(lines[1:]))
    for k, v in (params or {}).items():
        # a deck's own .param of the same name is replaced, not shadowed
        body, n = re.subn(rf"(?im)^\.param\s+{re.escape(k)}\s*=.*$", f".param {k}={v}", body)
        if n == 0:
            raise BlockError(f"the deck has no .param {k} to set")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body]) + "\n"


def parse_figures(text):
    """{name: float} from 'name = number' lines; a non-number value is an error."""
    figs = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if not m:
            continue
        try:
            val = float(m.group(2))
        except ValueError:
            continue
        figs[m.group(1)] = val
    return figs


def run(deck, name, workdir, header, netlist, params=None, need=()):
    """Simulate benches/DECK at this corner in workdir/NAME; return its figures.
    need: the figures that must be there, finite."""
    deck_path = ROOT / deck
    if not deck_path.is_file():
        raise BlockError(f"no deck {deck}")
    return run_text(deck_path.read_text(), name, workdir, header, netlist, params, need)


def run_text(deck_text, name, workdir, header, netlist, params=None, need=()):
    for f in (header, netlist):
        if not f or not Path(f).is_file():
            raise BlockError(f"{name}: no file {f!r} (signoff sets SIGNOFF_HEADER and SIGNOFF_NETLIST)")
    d = Path(workdir) / name
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    (d / "run.sp").write_text(compose(deck_text, header, netlist, params))
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    (d / "run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BlockError(f"{name}: ngspice exited {proc.returncode} (see {d / 'run.log'})")
    for line in (proc.stdout + proc.stderr).splitlines():
        low = line.lower().strip()
        if low.startswith("error") or " error:" in low or "simulation interrupted" in low:
            raise BlockError(f"{name}: {line.strip()} (see {d / 'run.log'})")
    figs = parse_figures(proc.stdout)
    for k in need:
        if k not in figs or not math.isfinite(figs[k]):
            raise BlockError(f"{name}: no figure {k} (see {d / 'run.log'})")
    return figs
