# ----------------------------------------------------------------------------
# pcells.py  Kit cells and IHP PCells for the core layout
# ----------------------------------------------------------------------------
# Run as: klayout -zz -rd request=FILE -rd gds=FILE -rd tcl=FILE -r pcells.py
# with KLAYOUT_PATH at the kit's klayout folder. Each request line is
# "CELL KIND key=value ...". The Tcl file gives each cell its pins, in the
# cell's own um, as "set pcell(CELL) {PIN {LAYER X Y} ...}".

import os
import pya

KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
pins = {}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


# ============================================================================
# npn13G2 units
# ============================================================================
# The kit's cell keeps its base and collector bars inside the emitter's
# Metal2 pad. Both bars are carried out sideways on Metal1 so that their
# straps clear the pad.

kit = pya.Layout()
kit.read(KIT_GDS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def npn_unit(name, dummy):
    cell = layout.create_cell(name)
    cell.insert(pya.DCellInstArray(npn.cell_index(), pya.DTrans()))
    box(cell, METAL1, -1.75, -1.26, 0.0, -1.02)
    box(cell, METAL1, 0.0, 1.01, 1.75, 1.25)
    if dummy:
        # Dummy: collector, base and emitter joined to one strap
        box(cell, METAL1, 0.0, -1.26, 1.75, -1.02)
        box(cell, METAL1, 0.0, -0.785, 1.75, 0.77)
        box(cell, METAL1, 1.35, -1.26, 1.75, 1.25)
        return {"D": ("m1", 1.55, -1.14)}
    return {"C": ("m1", 1.55, 1.13), "B": ("m1", -1.55, -1.14), "E": ("m2", 0.0, -0.5)}


# ============================================================================
# rppd
# ============================================================================

def rppd(name, width, length, bends):
    params = {"w": f"{width}u", "l": f"{length}u", "b": str(bends), "ps": "0.18u"}
    pcell = layout.create_cell("rppd", "SG13_dev", params)
    cell = layout.create_cell(name)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
    heads = sorted((shape.dbbox() for shape in pcell.shapes(layout.layer(*METAL1)).each()),
                   key=lambda head: (head.center().y, head.center().x))
    if len(heads) != 2:
        raise RuntimeError(f"{name}: expected two contact heads, found {len(heads)}")
    return {str(n + 1): ("m1", round(head.center().x, 3), round(head.center().y, 3)) for n, head in enumerate(heads)}


# ============================================================================
# cap_cmim with plate taps
# ============================================================================
# Both plates are brought down to Metal2 pads below the capacitor. The top
# plate goes through a TopMetal1 tab and TopVia1 onto a Metal5 island.

def via_stack(cell, x, y, top):
    layers = [METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5]
    for layer in layers[:top]:
        if layer in (VIA2, VIA3, VIA4):
            square(cell, layer, x, y, 0.095)
        else:
            square(cell, layer, x, y, 0.25)


def cmim(name, width, length):
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": f"{width}u", "l": f"{length}u"})
    cell = layout.create_cell(name)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))

    # bottom plate tab
    box(cell, METAL5, 0.5, -3.0, 2.0, 0.0)
    via_stack(cell, 1.25, -2.5, 7)

    # top plate tab
    tab_x = width - 2.0
    box(cell, TOPMETAL1, tab_x - 1.25, -5.2, tab_x + 1.25, 0.5)
    box(cell, METAL5, tab_x - 0.7, -5.2, tab_x + 0.7, -3.8)
    square(cell, TOPVIA1, tab_x, -4.5, 0.21)
    via_stack(cell, tab_x, -4.5, 7)
    return {"1": ("m2", tab_x, -4.5), "2": ("m2", 1.25, -2.5)}


# ============================================================================
# Requests
# ============================================================================

with open(request) as lines:
    for line in lines:
        words = line.split()
        if not words:
            continue
        name, kind, values = words[0], words[1], dict(word.split("=") for word in words[2:])
        if kind == "npn":
            pins[name] = npn_unit(name, values.get("dummy") == "1")
        elif kind == "rppd":
            pins[name] = rppd(name, float(values["w"]), float(values["l"]), int(values["b"]))
        elif kind == "cmim":
            pins[name] = cmim(name, float(values["w"]), float(values["l"]))
        else:
            raise RuntimeError(f"unknown cell kind {kind}")

layout.write(gds)
with open(tcl, "w") as out:
    for name, found in pins.items():
        words = " ".join(f"{pin} {{{layer} {x:.3f} {y:.3f}}}" for pin, (layer, x, y) in found.items())
        out.write(f"set pcell({name}) {{{words}}}\n")
