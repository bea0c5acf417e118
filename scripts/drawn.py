"""The drawn blocks: one layout script each in layout/, the renderer aside, each writing CELL.gds."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NOT_DRAWN = {"render"}


class LayoutError(Exception):
    """No layout script, or a layout that is missing or older than its script."""


def drawn_blocks(root=ROOT):
    blocks = sorted(path.stem for path in (Path(root) / "layout").glob("*.py") if path.stem not in NOT_DRAWN)
    if not blocks:
        raise LayoutError(f"{root}/layout holds no layout script")
    return blocks


def current_layout(cell, gds, root=ROOT):
    """gds as a path, once it exists and is no older than the script layout/CELL.py that writes it."""
    gds, script = Path(gds), Path(root) / "layout" / f"{cell}.py"
    if not gds.is_file():
        raise LayoutError(f"{gds}: no layout; run make layout")
    if script.is_file() and script.stat().st_mtime > gds.stat().st_mtime:
        raise LayoutError(f"{gds} is older than {script.relative_to(root)}; run make layout")
    return gds
