# ----------------------------------------------------------------------------
# crossings.py  block benches at the corner crossings, outside CI
# ----------------------------------------------------------------------------
"""Run each block's shortest bench once at every crossing that the
specification's ranges allow, and write the table of row figures.

Each crossing gets a configuration of its own under build/crossings, made
from signoff/clockpipe.toml with one more corner and a name of its own, so
that runs of one bench at two crossings never share a run folder. signoff
judges every row; this script only gathers what it wrote in values.csv.
"""

import argparse
import csv
import pathlib
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "clockpipe.toml"
BUILD = ROOT / "build" / "crossings"

# ------------------------------------------------------------------ crossings
# name, process, supply, temperature, resistors and capacitors
CROSSINGS = [
    ("ff_1v7_hot",  "ff", 1.7,  85, "low"),
    ("ff_cold",     "ff", 1.9, -40, "low"),
    ("ss_low_rc",   "ss", 1.7, -40, "low"),
    ("ff_high_rc",  "ff", 1.9,  85, "high"),
    ("tt_high_rc",  "tt", 1.8,  25, "high"),
    ("tt_low_rc",   "tt", 1.8,  25, "low"),
]

BENCHES = ["ota_loop", "half_loop", "cm_loop", "comparator_offset", "clock_timing",
           "switches", "residue", "startup", "model"]


def without_pinned_rows(lines):
    """The configuration's lines without its [[spec]] blocks that pin a
    condition with `at` (the fast and cold rows): at a crossing they would
    run their bench once more with the crossing's own temperature replaced."""
    out, block = [], []
    for line in lines + ["[[end]]"]:
        if line.startswith("["):
            pinned = block and block[0].strip() == "[[spec]]" and \
                any(text.split("=")[0].strip() == "at" for text in block)
            if not pinned:
                out += block
            block = []
        block.append(line)
    return out


def configuration(crossing):
    """Configuration text for one crossing."""
    name, process, vdd, temp, passives = crossing
    lines = without_pinned_rows(CONFIG.read_text().splitlines())
    include = next(index for index, line in enumerate(lines) if line.startswith("include"))
    lines.insert(include + 1, f'name = "crossing_{name}"')
    # the stage-2 residue of the residue run, which only the fast and cold
    # row judges in the converter's configuration
    lines += ["", "[[spec]]", 'name   = "half_residue_error"', 'figure = "residue.half_error_pct"',
              "max    = 0.3", 'unit   = "% of full scale"', 'cell   = "mdac_half"',
              'about  = "stage-2 residue error at 10 MS/s with a half-stage load, at the crossing"']
    lines += ["", "[[corner]]", f'name    = "{name}"', f'process = "{process}"',
              f"vdd     = {vdd}", f"temp    = {temp}", f'res     = "{passives}"',
              f'cap     = "{passives}"', ""]
    return "\n".join(lines)


def rows_of(name, bench):
    """Rows that signoff wrote for one bench at one crossing, None if never run."""
    values = ROOT / "build" / "signoff" / f"crossing_{name}.sim.{bench}" / "spec" / "values.csv"
    if not values.exists():
        return None
    with open(values) as handle:
        return [row for row in csv.DictReader(handle)]


def run(crossing, bench):
    """One bench at one crossing; True when it ran and wrote its rows."""
    name = crossing[0]
    log = BUILD / f"{name}.{bench}.log"
    with open(log, "w") as out:
        status = subprocess.run(["signoff", "sim", str(BUILD / f"{name}.toml"), bench,
                                 "--corner", name], cwd=ROOT, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    if status != 0 or not rows_of(name, bench):
        print(f"crossings: {bench} at {name} failed, see build/crossings/{log.name}",
              file=sys.stderr)
        return False
    return True


def shown(item, name):
    """A value, with the bench parameters that signoff added to the crossing."""
    extra = item.get("where", name).replace(name, "", 1).strip().lstrip(",").strip()
    try:
        value = f"{float(item['value']):.4g}"
    except ValueError:
        value = item["value"]
    return f"{value} ({extra})" if extra else value


def table(results, limits):
    """reStructuredText list table, a line for each row and crossing."""
    out = [".. Written by scripts/crossings.py (make crossings); do not edit.", "",
           "=========================", "clockpipe crossing table", "=========================", "",
           "Each cell holds the row figures of the last run of its bench at that crossing,",
           "from signoff sim on a configuration made for the crossing. A run made before a",
           "later change of the design is not marked as such.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Row", "     - Limit"]
    out += [f"     - {name}" for name, *_ in CROSSINGS]
    rows = sorted({row["row"] for rows in results.values() for row in rows})
    for row in rows:
        out += [f"   * - {row}", f"     - {limits.get(row, '')}"]
        for name, *_ in CROSSINGS:
            found = [item for item in results.get(name, []) if item["row"] == row]
            out.append("     - " + ", ".join(shown(item, name) for item in found))
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--benches", nargs="+", default=BENCHES, choices=BENCHES)
    parser.add_argument("--crossings", nargs="+", default=[name for name, *_ in CROSSINGS],
                        choices=[name for name, *_ in CROSSINGS])
    parser.add_argument("--table-only", action="store_true",
                        help="write the table from the runs already made")
    parser.add_argument("--out", default="doc/crossings_table.rst")
    args = parser.parse_args()

    BUILD.mkdir(parents=True, exist_ok=True)
    for crossing in CROSSINGS:
        (BUILD / f"{crossing[0]}.toml").write_text(configuration(crossing))

    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in args.benches
            if crossing[0] in args.crossings and not args.table_only]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        passed = list(pool.map(lambda job: run(*job), jobs))

    # the table holds every crossing run so far, from this call or an earlier one
    results, missing = {}, []
    for name, *_ in CROSSINGS:
        for bench in BENCHES:
            rows = rows_of(name, bench)
            if not rows:
                missing.append(f"{bench} at {name}")
            else:
                results.setdefault(name, []).extend(rows)

    limits = {}
    # the crossing configuration holds the limits files' rows and its own
    for path in (ROOT / "signoff" / "clockpipe.limits.toml", BUILD / f"{CROSSINGS[0][0]}.toml"):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            bound = [f"at least {spec['min']}" if "min" in spec else "",
                     f"at most {spec['max']}" if "max" in spec else ""]
            limits[spec["name"]] = " ".join(part for part in bound if part) + f" {spec.get('unit', '')}"

    note = f"\nNot run yet: {', '.join(missing)}.\n" if missing else ""
    (ROOT / args.out).write_text(table(results, limits) + note)
    return 0 if all(passed) else 1


if __name__ == "__main__":
    sys.exit(main())
