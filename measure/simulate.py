# ----------------------------------------------------------------------------
# simulate.py  bench decks run from a command bench
# ----------------------------------------------------------------------------
"""Run the project's bench decks inside a command bench.

signoff hands a command bench its model header and cell netlist
($SIGNOFF_HEADER, $SIGNOFF_NETLIST). A deck is run in a folder of its own
under $SIGNOFF_DIR, with $ROOT replaced by the project's root and those two
files included after the deck's own lines and ahead of its control block,
so that the corner's parameters follow the deck's defaults, as signoff
places them for a plain deck.
"""

import os
import pathlib
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from .waveform import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice's own words for a run that went wrong; a deck's echo of "error:"
# also voids the run
FAILURES = re.compile(r"^\s*(error\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small)", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff")
    return value


def header_text(sparse=False):
    """The model header; with sparse, KLU is taken out of its options,
    because ngspice's noise analysis does not run on KLU."""
    text = pathlib.Path(environment("SIGNOFF_HEADER")).read_text()
    if sparse:
        lines = []
        for line in text.splitlines():
            if line.lower().startswith(".option"):
                line = re.sub(r"\s+klu\b", "", line, flags=re.IGNORECASE)
            lines.append(line)
        text = "\n".join(lines) + "\n"
    return text


def deck_text(body, header, netlist, seed=None):
    """A runnable deck: the body with the cells and then the header placed
    ahead of its control block, so that the header's .param lines (the
    corner's supply among them) come after the deck's own defaults and win.
    With a seed, the kit's mismatch is drawn from it: the first seed option
    wins, so it goes ahead of the header, and the mismatch switch after it."""
    lines = body.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith(("*", ".")):
        raise MeasureError("a deck must begin with its title line")
    rest = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    for marker in ("\n.control", "\n.end"):
        at = ("\n" + rest).lower().find(marker)
        if at >= 0:
            at = max(at - 1, 0)
            if seed is None:
                return f"{lines[0]}\n{rest[:at]}\n.include {netlist}\n{header}\n{rest[at:]}\n"
            return (f"{lines[0]}\n{rest[:at]}\n.option seed={int(seed)}\n.include {netlist}\n{header}\n"
                    f".param MC_MM_SWITCH=1\n{rest[at:]}\n")
    raise MeasureError("a deck must hold a .control block or an .end line")


def run(name, body, sparse=False, netlist=None, seed=None):
    """Run one deck in $SIGNOFF_DIR/name and return (folder, log text); netlist
    stands in for $SIGNOFF_NETLIST when given, and a seed draws mismatch."""
    folder = pathlib.Path(environment("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    text = deck_text(body, header_text(sparse), netlist or environment("SIGNOFF_NETLIST"), seed)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                             env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = process.stdout + process.stderr
    (folder / "run.log").write_text(log)
    if process.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with status {process.returncode}, see {folder / 'run.log'}")
    failed = [line for line in log.splitlines() if FAILURES.match(line)]
    if failed:
        raise MeasureError(f"{name}: {failed[0].strip()} (see {folder / 'run.log'})")
    return folder, log


def run_all(jobs, workers=3):
    """Run several decks side by side: jobs maps a name to run()'s keyword arguments."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, name, **arguments) for name, arguments in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def check_supply(table, name):
    """The supply that a run's table shows must be the corner's."""
    wanted = float(environment("SIGNOFF_VDD"))
    found = float(table["v(vdd)"][-1])
    if abs(found - wanted) > 0.01 * wanted:
        raise MeasureError(f"{name}: the supply ends at {found:.4f} V, the corner's is {wanted:.4f} V")


def printed(log, name):
    """The value printed as "name = value" in a log; exactly one must be there."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times, once expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} reads {found[0]!r}, not a number") from None
