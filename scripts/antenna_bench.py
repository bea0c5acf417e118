"""The kit's antenna deck on every drawn block; prints errors_CELL for each block and their sum, errors."""

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

from drawn import ROOT, LayoutError, current_layout, drawn_blocks

DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
RULE_PREFIX = "Ant."


class AntennaError(LayoutError):
    """A deck that did not finish, or a report that can't be read."""


def read_report(path, cell):
    """Errors of each antenna rule in a KLayout report database of the kit's antenna deck."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no such report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path}: not a report database (root element {root.tag})")
    if root.findtext("top-cell") != cell:
        raise AntennaError(f"{path}: the report is of cell '{root.findtext('top-cell')}', not {cell}")

    # rules the deck ran
    rules = {name.strip() for name in (element.text or "" for element in root.iterfind("categories/category/name"))}
    if not any(rule.startswith(RULE_PREFIX) for rule in rules):
        raise AntennaError(f"{path}: no antenna rule among the report's categories")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{path}: no items section, so the report is cut short")

    counts = Counter({rule: 0 for rule in rules if rule.startswith(RULE_PREFIX)})
    for index, item in enumerate(items, 1):
        rule = (item.findtext("category") or "").strip().strip("'")
        if item.tag != "item" or rule not in rules:
            raise AntennaError(f"{path}: item {index} names no rule of the report ('{rule}')")
        multiplicity = item.findtext("multiplicity") or "1"
        if not multiplicity.strip().isdigit():
            raise AntennaError(f"{path}: item {index} has a garbled multiplicity '{multiplicity}'")
        counts[rule] += int(multiplicity)
    return counts


def run_deck(cell, gds, folder, interpreter):
    """Runs the deck flat on one thread in folder and returns the errors of each rule."""
    gds = current_layout(cell, gds)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / DECK).is_file():
        raise AntennaError("PDK_ROOT does not hold the kit's DRC runner")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{gds.stem}_{cell}_antenna.lyrdb"
    report.unlink(missing_ok=True)
    log = folder / "deck.log"
    command = [interpreter, str(Path(pdk) / DECK), f"--path={gds.resolve()}", f"--topcell={cell}",
               "--run_mode=flat", "--mp=1", "--antenna_only", f"--run_dir={folder.resolve()}"]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)

    # The runner exits 1 both on violations and on its own failures, so the report decides which.
    if result.returncode not in (0, 1):
        raise AntennaError(f"the deck on {cell} exited with {result.returncode}, see {log}")
    counts = read_report(report, cell)
    errors = sum(counts.values())
    if (result.returncode == 1) != (errors > 0):
        raise AntennaError(f"the deck on {cell} exited with {result.returncode} and its report holds {errors} errors, "
                           f"see {log}")
    return counts


def summary(results):
    """Figure lines from (cell, errors of each rule) pairs, in the order given."""
    lines = [f"errors_{cell} = {sum(counts.values())}" for cell, counts in results]
    return lines + [f"errors = {sum(sum(counts.values()) for _, counts in results)}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/antenna_bench.py", description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "antenna")),
                        help="run folder; each block gets its own subfolder")
    parser.add_argument("--layouts", type=Path, default=ROOT / "build" / "layout", help="folder of CELL.gds")
    args = parser.parse_args(argv)
    interpreter = os.environ.get("PYTHON_EXE") or sys.executable
    results = []
    try:
        for cell in drawn_blocks():
            counts = run_deck(cell, args.layouts / f"{cell}.gds", Path(args.folder) / cell, interpreter)
            for rule, count in sorted(counts.items()):
                if count:
                    print(f"{cell}: {count} of {rule}", file=sys.stderr)
            results.append((cell, counts))
    except LayoutError as error:
        parser.exit(1, f"Error: antenna: {error}\n")
    print("\n".join(summary(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
