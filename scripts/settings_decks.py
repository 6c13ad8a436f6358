#!/usr/bin/env python3
"""Variants of the whole-modulator decks for comparing simulator settings, written into build/settings."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OFFSETS_UV = (0, 10, 20)          # input offsets that move the sine record's trajectory
METHODS = ("gear", "trap")


def variant(text, method, vin_dc=None):
    title, rest = text.split("\n", 1)
    if vin_dc is not None:
        if ".param vin_dc=0 " not in rest:
            raise ValueError("deck has no '.param vin_dc=0' to move")
        rest = rest.replace(".param vin_dc=0 ", f".param vin_dc={vin_dc:.1e} ", 1)
    return f"{title} ({method})\n.options method={method}\n{rest}"


def main():
    folder = ROOT / "build" / "settings"
    folder.mkdir(parents=True, exist_ok=True)
    sine = (ROOT / "benches" / "sine.sp").read_text()
    for method in METHODS:
        for offset in OFFSETS_UV:
            (folder / f"sine_{method}_{offset}.sp").write_text(variant(sine, method, offset * 1e-6))
        for name in ("offset", "startup"):
            text = (ROOT / "benches" / f"{name}.sp").read_text()
            (folder / f"{name}_{method}.sp").write_text(variant(text, method))
    print(f"wrote {len(list(folder.glob('*.sp')))} decks in {folder}", file=sys.stderr)


if __name__ == "__main__":
    main()
