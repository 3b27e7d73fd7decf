# ==============================================================================
# blocks.py                      run folders of the block benches
# ==============================================================================

from __future__ import annotations

from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def prepare(deck: Path, folder: Path, header: Path, edits: dict | None = None) -> Path:
    """folder/<deck's name>, holding the deck with its cells found from any folder and each of
    edits (old text: new text) made once, beside hdr.spice, which includes the corner header.
    A missing header, or an edit whose old text the deck lacks, raises ValueError."""
    if not header.is_file():
        raise ValueError(f"{header}: no such header (python3 tools/corner_headers.py writes it)")
    text = deck.read_text().replace("../../cells", str(CELLS))
    for old, new in (edits or {}).items():
        if old not in text:
            raise ValueError(f"{deck.name}: no {old!r} to change")
        text = text.replace(old, new, 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(text)
    (folder / "hdr.spice").write_text(f".include {header}\n")
    return folder / deck.name
