"""Running the project's own ngspice decks from a command bench (tuning, model, step, mismatch, logic).

A command bench of signoff gets the corner's header ($SIGNOFF_HEADER: models, temperature, vdd and the corner's
parameters) and the netlist of its cells ($SIGNOFF_NETLIST), and works in its run folder ($SIGNOFF_DIR). run_deck
writes one deck there: a title, `.include` of the header, of the cells' netlist and of the levels above
(spice/dl.spice, spice/patap_top.spice, spice/patap.spice, by default), then the body that the caller gives, and
runs `ngspice -b` on it in that folder. ngspice finds its start-up file (the kit's OSDI models, one thread) through
SPICE_USERINIT_DIR, which signoff sets.

A deck's figures are the lines that it prints as `name = number`. Every body must end its control section with
`echo "deck_done = 1"` after its last analysis (DONE_LINE), so that a run that stopped early (ASAP7's models
can abort with exit code 0) is told from a finished one.

run_deck raises MeasError when ngspice exits non-zero, prints an error line (the same kinds as signoff's: Error,
'Timestep too small', 'simulation(s) aborted', an undefined parameter, a missing file, wrong subcircuit
parameters), a .meas fails, or deck_done is not printed; and when any name in `need` has no value.
"""
import os
import re
import subprocess

from meas.io import MeasError

LEVELS = ("spice/dl.spice", "spice/patap_top.spice", "spice/patap.spice")
DONE_LINE = 'echo "deck_done = 1"'

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|measure\s+\S+\s+failed|"
    r"\.meas\S*\s+\w+\s+\S+.*failed!", re.I)


def root():
    """The project's root (this file's folder's parent)."""
    return os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def env_path(name):
    """A path that signoff gives through the environment; MeasError when it is not set or not a file."""
    val = os.environ.get(name)
    if not val:
        raise MeasError(f"${name} is not set: run this bench through signoff")
    if not os.path.isfile(val):
        raise MeasError(f"${name} = {val}: no such file")
    return val


def run_folder():
    """$SIGNOFF_DIR, the bench's run folder at this corner (MeasError when it is not set)."""
    val = os.environ.get("SIGNOFF_DIR")
    if not val or not os.path.isdir(val):
        raise MeasError("$SIGNOFF_DIR is not set or not a folder: run this bench through signoff")
    return val


def parse_values(text):
    """Every `name = number` line of a log, as {name: float}; a name printed twice keeps its last value."""
    out = {}
    for line in text.splitlines():
        m = _VALUE.match(line)
        if not m:
            continue
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            continue
    return out


def log_errors(text):
    """The lines of an ngspice log that make its results worthless."""
    return [line.strip()[:200] for line in text.splitlines() if _ERROR.search(line)]


def deck_text(name, body, header, netlist, levels=LEVELS, top=None):
    """The whole deck: title, includes, body, .end."""
    top = top or root()
    lines = [f"{name}: a deck of patap's benches (written by meas/spice.py)",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {os.path.join(top, p)}" for p in levels]
    return "\n".join(lines) + "\n" + body.rstrip("\n") + "\n.end\n"


def run_deck(name, body, folder=None, need=(), levels=LEVELS, header=None, netlist=None, ngspice="ngspice"):
    """Write folder/name.sp, run it, and return (values, log text). See the module text for what fails."""
    folder = folder or run_folder()
    header = header or env_path("SIGNOFF_HEADER")
    netlist = netlist or env_path("SIGNOFF_NETLIST")
    if DONE_LINE not in body:
        raise MeasError(f"deck {name}: its body has no `{DONE_LINE}` line after its last analysis")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(deck_text(name, body, header, netlist, levels))
    log = os.path.join(folder, f"{name}.log")
    try:
        done = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasError(f"deck {name}: {ngspice} is not on PATH") from None
    text = done.stdout + "\n" + done.stderr
    with open(log, "w", encoding="utf-8") as fh:
        fh.write(text)
    errs = log_errors(text)
    if errs:
        raise MeasError(f"deck {name} failed: {errs[0]} (see {log})")
    if done.returncode != 0:
        raise MeasError(f"deck {name}: ngspice exited with {done.returncode} (see {log})")
    values = parse_values(text)
    if values.get("deck_done") != 1:
        raise MeasError(f"deck {name} stopped before its end: no deck_done line (see {log})")
    missing = [n for n in need if n not in values]
    if missing:
        raise MeasError(f"deck {name}: no value printed for {', '.join(missing)} (see {log})")
    return values, text
