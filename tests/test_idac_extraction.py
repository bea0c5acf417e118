import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "idac.sp"
EXTRACTED = ROOT / "build" / "extracted" / "idac.spice"
SOURCES = [ROOT / "layout" / "idac.py", SCHEMATIC]
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def number(text):
    value, suffix = re.fullmatch(r"([-+.\deE]+?)([munp]?)", text.lower()).groups()
    return float(value) * SCALE[suffix]


def cards(path):
    """(name, nodes, model, parameters) of every subcircuit instance."""
    found = []
    for line in path.read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0][0].upper() != "X":
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        found.append((fields[0], plain[:-1], plain[-1], parameters))
    return found


def resistors(path):
    """Each rhigh as its two ends in either order, its body tie and its sizes."""
    return Counter((frozenset(nodes[:2]), nodes[2], number(parameters["w"]), number(parameters["l"]), int(parameters["b"]))
                   for _, nodes, model, parameters in cards(path) if model == "rhigh")


@pytest.fixture(scope="module")
def extracted():
    # a missing or stale extraction fails, because a skipped check would hide the resistors' wiring
    assert EXTRACTED.is_file(), f"{EXTRACTED.relative_to(ROOT)} is missing; run make build/extracted/idac.spice"
    stale = [source.name for source in SOURCES if source.stat().st_mtime > EXTRACTED.stat().st_mtime]
    assert not stale, f"{EXTRACTED.relative_to(ROOT)} is older than {', '.join(stale)}; run make build/extracted/idac.spice"
    return EXTRACTED


def test_resistor_terminals_as_in_schematic(extracted):
    drawn, schematic = resistors(extracted), resistors(SCHEMATIC)
    assert sum(schematic.values()) == 15
    assert drawn == schematic


def test_only_resistor_bodies_float(extracted):
    # Magic gives each rhigh body (PolyRes under EXTBlock, SalBlock, pSD and nSD) a node of its own with no terminal.
    text = extracted.read_text()
    ports = set(re.search(r"^\.subckt \S+ (.*)$", text, re.M).group(1).split())
    terminals = {node for _, nodes, _, _ in cards(extracted) for node in nodes}
    wired = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0].upper() == "C":
            wired |= set(fields[1:3])
    floating = wired - terminals - ports - {"0"}
    assert len(floating) == sum(resistors(SCHEMATIC).values())
