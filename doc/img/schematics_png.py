# ---------------------------------------------------------------------------
# schematics_png.py  generates the sa and timer schematic pictures
# ---------------------------------------------------------------------------
# Run: python3 doc/img/schematics_png.py (from the project root)

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

try:
    import cairosvg
    from PIL import Image, ImageOps
except ImportError as error:
    sys.exit(f"schematics_png: {error.name} is missing; install the doc extra (pip install -e '.[doc]')")

ROOT    = Path(__file__).resolve().parents[2]
TARGETS = {"sa": "sa_schematic.png", "timer": "timer_schematic.png"}
CANVAS  = {"sa": (4200, 1800), "timer": (4400, 1400)}
MARGIN  = 24
COLOURS = 48
STROKE  = 1.4
LIMIT   = 150_000


def svg(cell, target):
    """Print the schematic as SVG in the light colour scheme."""
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
    width, height = CANVAS[cell]
    Path(os.environ["HOME"], ".xschem").mkdir(exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory; set dark_colorscheme 0",
               "--command", f"xschem zoom_full; xschem print svg {target} {width} {height}; exit",
               str(ROOT / "cells" / f"{cell}.sch")]
    subprocess.run(command, check=True, stdin=subprocess.DEVNULL)
    if not target.is_file() or target.stat().st_size == 0:
        sys.exit(f"schematics_png: xschem wrote no {target}")


def png(source, target):
    """Rasterise, crop to the drawing and keep a small palette."""
    # xschem strokes at under half a pixel, which leaves the devices faint
    # once rasterised, so every layer is widened before conversion.
    drawing = re.sub(r"stroke-width: *[0-9.]+", f"stroke-width: {STROKE}", source.read_text())
    raster = source.with_suffix(".png")
    cairosvg.svg2png(bytestring=drawing.encode(), write_to=str(raster), background_color="white")
    image = Image.open(raster).convert("RGB")
    bounds = ImageOps.invert(image).getbbox()
    if bounds is None:
        sys.exit(f"schematics_png: {source} draws nothing")
    left, top, right, bottom = bounds
    image = image.crop((max(0, left - MARGIN), max(0, top - MARGIN),
                        min(image.width, right + MARGIN), min(image.height, bottom + MARGIN)))
    image = image.quantize(colors=COLOURS, method=Image.Quantize.MEDIANCUT)
    image.save(target, optimize=True)
    size = target.stat().st_size
    print(f"{target.relative_to(ROOT)}: {image.width} x {image.height} pixels, {size // 1000} kB")
    if size > LIMIT:
        sys.exit(f"schematics_png: {target.name} is {size} bytes, over {LIMIT}")


def main():
    with tempfile.TemporaryDirectory(prefix="schematics_png_") as folder:
        for cell, name in TARGETS.items():
            drawing = Path(folder) / f"{cell}.svg"
            svg(cell, drawing)
            png(drawing, ROOT / "doc" / "img" / name)


if __name__ == "__main__":
    main()
