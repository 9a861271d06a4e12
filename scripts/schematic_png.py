# ------------------------------------------------------------------
# schematic_png.py    datasheet picture of an xschem schematic
# ------------------------------------------------------------------
# $PYTHON scripts/schematic_png.py xschem/sam_opamp.sch doc/sam_opamp_schematic.png

import argparse
import os
import re
import subprocess
import tempfile


# ------------------------------------------------------------------
# Export settings
# ------------------------------------------------------------------
# Pin letters (layer 7), the symbols' computed size lines (13) and operating
# point values (15) are left out, because at datasheet scale they cover the
# sizing notes beside each device.
XSCHEM_SETUP = ("set dark_colorscheme 0; set enable_layer(7) 0; "
                "set enable_layer(13) 0; set enable_layer(15) 0")
CHAR_WIDTH   = 30       # schematic units a character at text size 1
LINE_HEIGHT  = 50
DEVICE_REACH = 130      # a kit device's name and model text beside it
SYMBOL_REACH = 60
MARGIN       = 20


# ------------------------------------------------------------------
# Drawing extent
# ------------------------------------------------------------------
# xschem's zoom_full leaves top-level text out of its box in batch mode, so
# the box is taken from the file itself.
def extent(path):
    source = open(path).read()
    xs, ys = [], []

    for match in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) ", source, re.M):
        x1, y1, x2, y2 = map(float, match.groups())
        xs += [x1, x2]
        ys += [y1, y2]

    for match in re.finditer(r"^C \{([^}]*)\} (\S+) (\S+) ", source, re.M):
        symbol = match.group(1)
        x, y = float(match.group(2)), float(match.group(3))
        reach = DEVICE_REACH if symbol.startswith("sky130_fd_pr/") else SYMBOL_REACH
        xs += [x - reach, x + reach]
        ys += [y - 40, y + 40]

    for match in re.finditer(r"^T \{(.*?)\} (\S+) (\S+) (\S+) (\S+) (\S+) ", source, re.M | re.S):
        lines = match.group(1).split("\n")
        x, y = float(match.group(2)), float(match.group(3))
        flip, size = int(match.group(5)), float(match.group(6))
        width = max(len(line) for line in lines) * size * CHAR_WIDTH
        xs += [x - width if flip else x + width, x]
        ys += [y, y + len(lines) * size * LINE_HEIGHT]

    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


# ------------------------------------------------------------------
# SVG in batch mode, then PNG on white
# ------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("schematic")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--rcfile", default="xschem/xschemrc")
    args = parser.parse_args()

    x1, y1, x2, y2 = extent(args.schematic)
    height = round(args.width * (y2 - y1) / (x2 - x1))
    os.makedirs(os.path.join(os.environ.get("HOME", "."), ".xschem"), exist_ok=True)

    with tempfile.TemporaryDirectory() as work:
        svg = os.path.join(work, "schematic.svg")
        script = os.path.join(work, "export.tcl")
        with open(script, "w") as handle:
            handle.write("xschem print svg %s %d %d %g %g %g %g\n"
                         % (svg, args.width, height, x1, y1, x2, y2))
        subprocess.run(["xschem", "-x", "-q", "--rcfile", args.rcfile, "--tcl", XSCHEM_SETUP,
                        "--script", script, args.schematic],
                       check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        if not os.path.getsize(svg):
            raise SystemExit("xschem wrote an empty SVG for " + args.schematic)
        subprocess.run(["rsvg-convert", "--width", str(args.width), "--background-color", "white",
                        "--output", args.png, svg], check=True)


if __name__ == "__main__":
    main()
