"""Kit antenna rules on a drawn block."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECK = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"

# The deck's gate-poly rule; a report without it did not come from a whole run.
FIRST_RULE = "Ant.a"


class AntennaError(Exception):
    """The deck did not run, or its report cannot be read."""


def violations(report):
    """Return {rule: count} of the items in a KLayout report database."""
    report = Path(report)
    if not report.is_file():
        raise AntennaError(f"no report {report}")
    database = rdb.ReportDatabase("antenna")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise AntennaError(f"cannot read {report}: {error}") from error

    rules = {}
    for category in database.each_category():
        rules[category.name()] = category.num_items()
    if FIRST_RULE not in rules:
        raise AntennaError(f"{report} holds no {FIRST_RULE} category, so the deck did not run whole")

    found = {}
    for item in database.each_item():
        name = database.category_by_id(item.category_id()).name()
        found[name] = found.get(name, 0) + 1
    return {rule: found.get(rule, 0) for rule in rules}


def run_deck(gds, top, work):
    """Run the kit's antenna deck on one thread and return its report's path."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise AntennaError("klayout is not on PATH")
    if not DECK.is_file():
        raise AntennaError(f"no antenna deck at {DECK}")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    report = work / f"{top}.lyrdb"
    report.unlink(missing_ok=True)

    # Pass absolute paths, because the deck reads them from the layout's folder.
    command = [klayout, "-b", "-r", str(DECK),
               "-rd", f"input={Path(gds).resolve()}", "-rd", f"topcell={top}",
               "-rd", f"report={report}", "-rd", "threads=1",
               "-rd", f"log={work / (top + '.log')}"]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / f"{top}.out").write_text(result.stdout + result.stderr)

    # klayout exits 0 even when the deck stops on an error
    if result.returncode != 0 or "ERROR:" in result.stdout + result.stderr:
        raise AntennaError(f"the antenna deck failed on {gds}, see {work / (top + '.out')}")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the file's name)")
    parser.add_argument("--work", default="build/antenna")
    args = parser.parse_args(argv)
    top = args.top or Path(args.gds).stem

    try:
        print(f"running the kit's antenna deck on {args.gds}, top cell {top}")
        counts = violations(run_deck(args.gds, top, args.work))
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 2

    total = sum(counts.values())
    for rule, count in counts.items():
        if count:
            print(f"{rule}: {count} antenna violated")
    print(f"{len(counts)} antenna rules run, {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
