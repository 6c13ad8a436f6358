#!/usr/bin/env python3
"""Variants of the whole-modulator decks for comparing simulator settings, written into build/settings."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OFFSETS_UV = (0, 10, 20)          # input offsets that move the sine record's trajectory
# name: (integration method, control lines)
SETTINGS = {"gear": ("gear", []), "trap": ("trap", []), "fast": ("trap", ["set xtrtol=3"]),
            "trap_chgtol": ("trap chgtol=1e-13", ["set xtrtol=3"]),
            "gear_chgtol": ("gear chgtol=1e-13", ["set xtrtol=3"]),
            "fast3": ("trap reltol=3e-4", ["set xtrtol=3"]),
            "fast3x": ("trap reltol=3e-4 xmu=0.45", ["set xtrtol=3"]),
            "fast5x": ("trap reltol=5e-4 xmu=0.45", ["set xtrtol=3"])}


def variant(text, setting, vin_dc=None):
    method, control = SETTINGS[setting]
    title, rest = text.split("\n", 1)
    # the bench's own setting gives way to the one compared
    rest, found = re.subn(r"\* INTEGRATION\n(\*.*\n)*\.options method=[^\n]*\n", "", rest)
    if found != 1:
        raise ValueError("deck has no INTEGRATION block with its .options line")
    rest = rest.replace("\nset xtrtol=3\n", "\n")
    if vin_dc is not None:
        if ".param vin_dc=0 " not in rest:
            raise ValueError("deck has no '.param vin_dc=0' to move")
        rest = rest.replace(".param vin_dc=0 ", f".param vin_dc={vin_dc:.1e} ", 1)
    if control:
        if "\n.control\n" not in rest:
            raise ValueError("deck has no .control block")
        rest = rest.replace("\n.control\n", "\n.control\n" + "\n".join(control) + "\n", 1)
    return f"{title} ({setting})\n.options method={method}\n{rest}"


def main():
    folder = ROOT / "build" / "settings"
    folder.mkdir(parents=True, exist_ok=True)
    sine = (ROOT / "benches" / "sine.sp").read_text()
    for setting in SETTINGS:
        for offset in OFFSETS_UV:
            (folder / f"sine_{setting}_{offset}.sp").write_text(variant(sine, setting, offset * 1e-6))
        for name in ("offset", "startup"):
            text = (ROOT / "benches" / f"{name}.sp").read_text()
            (folder / f"{name}_{setting}.sp").write_text(variant(text, setting))
    print(f"wrote {len(list(folder.glob('*.sp')))} decks in {folder}", file=sys.stderr)


if __name__ == "__main__":
    main()
