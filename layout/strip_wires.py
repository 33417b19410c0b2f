#!/usr/bin/env python3
"""Writes build/layout/schematic/*.spice: the array's cells without estimated wire capacitors."""
import pathlib
import re

source = pathlib.Path("cells")
target = pathlib.Path("build/layout/schematic")
target.mkdir(parents=True, exist_ok=True)

for path in sorted(source.glob("*.spice")):
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not re.match(r"\s*cwire_", line, re.IGNORECASE)]
    (target / path.name).write_text("\n".join(kept) + "\n")
