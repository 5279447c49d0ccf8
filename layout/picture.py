# ----------------------------------------------------------------------------
# picture.py  PNG view of the drawn core with its blocks
# ----------------------------------------------------------------------------

import io
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plot  # noqa: E402
from PIL import Image  # noqa: E402

# Blocks by flattened device name, first match wins
BLOCKS = (
    ("X0 DAC", r"xsensor/X(MX\d|MXT|MNX|MS\d|MD\d|MP4X|MP4XC|M14X|R3X|M33X)$", "tab:red"),
    ("sensor npn array", r"xsensor/XQ", "tab:brown"),
    ("R_R", r"xsensor/XR1$", "tab:cyan"),
    ("sensor", r"xsensor/", "tab:blue"),
    ("squarer", r"xsquarer/", "tab:green"),
    ("multiplier", r"xmultiplier/", "tab:orange"),
    ("T4 multiplier", r"xquartic/", "tab:purple"),
    ("dummies", r"dummy$", "0.55"),
)
SCALE_UM = 100
PIXELS = 1100


def block_of(device):
    for name, pattern, _ in BLOCKS:
        if re.search(pattern, device):
            return name
    raise SystemExit(f"picture: no block for device {device}")


def read_places(path):
    places = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 6:
            raise SystemExit(f"picture: {path.name} line {number}: expected 6 fields")
        row, device = int(fields[0]), fields[1]
        places.append((row, block_of(device), *map(float, fields[2:])))
    if not places:
        raise SystemExit(f"picture: {path.name} holds no devices")
    return places


def regions(places):
    """Runs of one block along each row, joined with runs of the same block and span in the rows beside."""
    runs = []
    for row in sorted({place[0] for place in places}):
        line = sorted((place for place in places if place[0] == row), key=lambda place: place[2])
        for _, block, x1, y1, x2, y2 in line:
            if runs and runs[-1]["rows"] == {row} and runs[-1]["block"] == block:
                box = runs[-1]["box"]
                runs[-1]["box"] = [min(box[0], x1), min(box[1], y1), max(box[2], x2), max(box[3], y2)]
            else:
                runs.append({"rows": {row}, "block": block, "box": [x1, y1, x2, y2]})

    # Runs that share most of their width stack into one region
    joined = True
    while joined:
        joined = False
        for first in runs:
            for second in runs:
                if first is second or first["block"] != second["block"]:
                    continue
                if not any(abs(a - b) == 1 for a in first["rows"] for b in second["rows"]):
                    continue
                a, b = first["box"], second["box"]
                shared = min(a[2], b[2]) - max(a[0], b[0])
                if shared < 0.7 * (max(a[2], b[2]) - min(a[0], b[0])):
                    continue
                first["box"] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                first["rows"] |= second["rows"]
                runs.remove(second)
                joined = True
                break
            if joined:
                break
    return runs


def area(region):
    x1, y1, x2, y2 = region["box"]
    return (x2 - x1) * (y2 - y1)


def render(source, bounds):
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(source), True)
    view.load_layer_props(properties)
    view.max_hier()
    height = round(PIXELS * bounds.height() / bounds.width())
    image = Path(os.environ.get("TMPDIR", "/tmp")) / f"tgen_core_{os.getpid()}.png"
    view.save_image_with_options(str(image), PIXELS, height, 0, 0, 0, bounds, False)
    pixels = plot.imread(image)
    image.unlink()
    return pixels


def main(argv):
    source, target = Path(argv[1]), Path(argv[2])
    places = read_places(source.with_suffix(".places"))
    layout = db.Layout()
    layout.read(str(source))
    bounds = layout.top_cell().dbbox()

    figure, axis = plot.subplots(figsize=(9.5, 8 * bounds.height() / bounds.width() + 0.3))
    axis.imshow(render(source, bounds), extent=(bounds.left, bounds.right, bounds.bottom, bounds.top),
                interpolation="antialiased")
    colours = {name: colour for name, _, colour in BLOCKS}

    # Devices shaded by block
    for _, block, x1, y1, x2, y2 in places:
        axis.add_patch(patches.Rectangle((x1, y1), x2 - x1, y2 - y1, facecolor=colours[block],
                                         alpha=0.35, edgecolor=colours[block], linewidth=0.5))

    # Outlines, and one name for each large region of a block
    total = bounds.width() * bounds.height()
    named = []
    for region in sorted(regions(places), key=area, reverse=True):
        x1, y1, x2, y2 = region["box"]
        if region["block"] == "dummies":
            continue
        axis.add_patch(patches.Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False,
                                         edgecolor=colours[region["block"]], linewidth=1.2))
        large = area(region) > 0.01 * total or x2 - x1 > 0.25 * bounds.width()
        centre = ((x1 + x2) / 2, (y1 + y2) / 2)
        near = any(block == region["block"] and abs(centre[1] - y) < 40 and abs(centre[0] - x) < 150
                   for block, x, y in named)
        if (large and not near) or region["block"] == "R_R":
            named.append((region["block"], *centre))
            axis.text(*centre, region["block"], ha="center", va="center", fontsize=8, color="black",
                      bbox={"facecolor": "white", "alpha": 0.85, "edgecolor": colours[region["block"]],
                            "boxstyle": "round,pad=0.2"})

    # Scale bar
    left = bounds.right - SCALE_UM - 15
    base = bounds.bottom + 8
    axis.plot([left, left + SCALE_UM], [base, base], color="black", linewidth=3, solid_capstyle="butt")
    axis.text(left + SCALE_UM / 2, base + 4, f"{SCALE_UM} um", ha="center", va="bottom", fontsize=9)

    handles = [patches.Patch(facecolor=colour, alpha=0.5, label=name) for name, _, colour in BLOCKS]
    axis.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8)
    axis.set_xlim(bounds.left, bounds.right)
    axis.set_ylim(bounds.bottom, bounds.top)
    axis.set_xlabel("um")
    axis.set_ylabel("um")
    axis.set_title(f"tgen_core, {bounds.width():.1f} um x {bounds.height():.1f} um", fontsize=10)
    figure.tight_layout()

    # A palette of 256 colours keeps the committed picture near 90 kB instead of 400 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=110)
    picture = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE)
    picture.save(target, optimize=True)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
