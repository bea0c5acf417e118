"""The substrate-tie and wide-metal spacing rules read in full on every drawn block; prints errors_CELL for each
block and their sum, errors.

Sign-off runs the kit's DRC decks, and two of their readings are weaker than the rules' text in the kit's tables:
- LU.b drops an active as soon as any part of it lies within 20 um of a substrate tie, while the rule bounds the
  space from every part of it. Here each part of the active that is farther than 20 um counts. (The kit's
  n-well rule, LU.a, is read on each part already.)
- M1.e, M1.f and Mn.e, Mn.f compare each metal with its own wide parts in a shielded separation check, which
  reports no space between two lines that are both wider than the rule's width. Here the space is read on the
  metal itself, and counts where one of its two edges lies on a part wider than the rule's width.
The rule values are read from the kit's technology file.
"""

import argparse
import json
import os
import sys
from pathlib import Path

from drawn import ROOT, LayoutError, current_layout, drawn_blocks

TECH = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"

# layer and datatype of each shape the rules read, from the kit's layer table
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0), "pwell_block": (46, 21),
          "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}
# each spacing rule: its name, the metal, and the keys of its space, its width and its parallel run
SPACINGS = [("M1.e", "metal1", "M1_e", "M1_e_w", "M1_e_cr"), ("M1.f", "metal1", "M1_f", "M1_f_w", "M1_f_cr")]
SPACINGS += [(f"M{n}.{rule}", f"metal{n}", f"Mn_{rule}", f"Mn_{rule}_w", f"Mn_{rule}_cr") for n in range(2, 6) for rule in "ef"]


class RuleError(LayoutError):
    """A layout that can't be read, or a kit whose technology file lacks a rule."""


def rule_values(pdk_root):
    """Each rule's values in um, from the kit's technology file."""
    path = Path(pdk_root) / TECH
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise RuleError(f"{path}: no such technology file") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"{path}: no table of DRC rules ({error})") from None
    keys = ["LU_b"] + [key for _, _, *keys in SPACINGS for key in keys]
    if missing := [key for key in keys if key not in table]:
        raise RuleError(f"{path}: no value for {', '.join(missing)}")
    try:
        return {key: float(table[key]) for key in keys}
    except (TypeError, ValueError) as error:
        raise RuleError(f"{path}: a rule value is not a number ({error})") from None


def read_layout(gds, cell):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"{gds}: not a readable layout ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(cell):
        raise RuleError(f"{gds}: no cell {cell}")
    return layout, layout.cell(cell)


def violations(layout, top, values):
    """{rule: [(x um, y um) of each violation]} of one cell, its hierarchy flattened."""
    import klayout.db as db

    def shapes(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    um = round(1 / layout.dbu)
    at = lambda box: (round(box.center().x * layout.dbu, 3), round(box.center().y * layout.dbu, 3))
    found = {}

    # the kit's derivations: p-well is all that is not n-well or blocked; an active is p+ under pSD, and a
    # substrate tie is p+ active in the p-well
    activ, psd = shapes("activ"), shapes("psd")
    pwell = (db.Region(top.bbox()) - shapes("pwell_block")) - shapes("nwell")
    nactiv, pactiv = activ - (psd + shapes("nsd_block")), activ & psd
    far = (nactiv & pwell) - (pactiv & pwell).sized(round(values["LU_b"] * um))
    found["LU.b"] = sorted(at(polygon.bbox()) for polygon in far.each())

    for rule, metal, space, width, run in SPACINGS:
        lines = shapes(metal)
        half = round(values[width] * um / 2)
        wide_edges = lines.sized(-half).sized(half).edges()
        pairs = lines.space_check(round(values[space] * um), False, db.Metrics.Projection, None,
                                  round(values[run] * um) + 1, None)
        found[rule] = sorted(at(pair.bbox()) for pair in pairs.each()
                             if not (db.Edges([pair.first, pair.second]) & wide_edges).is_empty())
    return found


def check(cell, gds, values, root=ROOT):
    """{rule: locations} of one drawn block, refusing a layout that is missing or older than its script."""
    layout, top = read_layout(current_layout(cell, gds, root), cell)
    return violations(layout, top, values)


def summary(results):
    """Figure lines from (cell, {rule: locations}) pairs, in the order given."""
    lines = [f"errors_{cell} = {sum(map(len, found.values()))}" for cell, found in results]
    return lines + [f"errors = {sum(sum(map(len, found.values())) for _, found in results)}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/layout_rules.py", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--layouts", type=Path, default=ROOT / "build" / "layout", help="folder of CELL.gds")
    args = parser.parse_args(argv)
    results = []
    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise RuleError("PDK_ROOT is not set")
        values = rule_values(pdk)
        for cell in drawn_blocks():
            found = check(cell, args.layouts / f"{cell}.gds", values)
            for rule, places in found.items():
                if places:
                    shown = ", ".join(f"({x:g}, {y:g})" for x, y in places[:3])
                    print(f"{cell}: {len(places)} of {rule} at {shown}{' and more' if len(places) > 3 else ''}",
                          file=sys.stderr)
            results.append((cell, found))
    except LayoutError as error:
        parser.exit(1, f"Error: layout rules: {error}\n")
    print("\n".join(summary(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
