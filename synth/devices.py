# klayout -zz -r synth/devices.py -rd out=DIR -rd devices="npn13G2:Nx=2 rppd:w=3u,l=1.2u"
# writes one GDS per device variant, a static copy of the kit's PCell under the variant's own name,
# and NAME.pins with the device's box, terminal metal and contacts in um

import os
import re
import sys

import pya

METAL1 = (8, 0)
METAL2 = (10, 0)
CONT = (6, 0)
VIA1 = (19, 0)
TEXT = (63, 0)
ACTIV = (1, 0)
NBL = (32, 0)
PSD = (14, 0)


def fail(message):
    # KLayout ends with status 0 on SystemExit, so the message is written and the status set here
    sys.stderr.write(message + "\n")
    sys.exit(1)


def variant_name(device, params):
    parts = [device]
    for key in sorted(params):
        value = params[key].rstrip("u").replace(".", "p")
        parts.append(f"{key.lower()}{value}")
    return "_".join(parts)


def parse(text):
    variants = []
    for item in text.split():
        match = re.fullmatch(r"(npn13G2|rppd|rsil):([A-Za-z]+=[0-9.]+u?(,[A-Za-z]+=[0-9.]+u?)*)", item)
        if not match:
            fail(f"devices.py: cannot read device variant '{item}'")
        params = dict(pair.split("=") for pair in match.group(2).split(","))
        variants.append((match.group(1), params))
    return variants


def boxes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()]


def um(box, dbu):
    return " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))


def describe(layout, cell, device):
    dbu = layout.dbu
    lines = [f"bbox {um(cell.bbox(), dbu)}"]
    for spec, name in ((ACTIV, "activ"), (NBL, "nbl"), (PSD, "psd")):
        found = boxes(layout, cell, spec)
        if found:
            total = pya.Box()
            for box in found:
                total += box
            lines.append(f"{name} {um(total, dbu)}")

    metal1 = boxes(layout, cell, METAL1)
    metal2 = boxes(layout, cell, METAL2)
    for box in metal1:
        lines.append(f"metal metal1 {um(box, dbu)}")
    for box in metal2:
        lines.append(f"metal metal2 {um(box, dbu)}")

    if device == "npn13G2":
        texts = {}
        index = layout.find_layer(*TEXT)
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string in ("C", "B", "E"):
                texts[shape.text.string] = shape.text.trans.disp
        for terminal in ("C", "B", "E"):
            if terminal not in texts:
                fail(f"devices.py: npn13G2 has no {terminal} text")
            point = pya.Point(texts[terminal].x, texts[terminal].y)
            hit = [("metal2", box) for box in metal2 if box.contains(point)]
            hit += [("metal1", box) for box in metal1 if box.contains(point)]
            if not hit:
                fail(f"devices.py: no metal under the npn13G2 {terminal} text")
            layer, box = hit[0]
            lines.append(f"pin {terminal} {layer} {um(box, dbu)}")
            if layer == "metal2":
                cuts = [via for via in boxes(layout, cell, VIA1) if box.contains(via.center())]
                lines.append(f"cuts {terminal} via1 {len(cuts)}")
    else:
        # resistor heads: terminal 1 on the left, 2 on the right
        heads = sorted(metal1, key=lambda box: box.left)
        if len(heads) != 2:
            fail(f"devices.py: {device} has {len(heads)} Metal1 heads, not 2")
        for number, box in enumerate(heads, 1):
            lines.append(f"pin {number} metal1 {um(box, dbu)}")
        for box in boxes(layout, cell, CONT):
            lines.append(f"cont {um(box, dbu)}")
    return lines


def build(device, params, out):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    pcell_params = {key: (int(value) if key == "Nx" else value) for key, value in params.items()}
    variant = layout.create_cell(device, "SG13_dev", pcell_params)
    if variant is None:
        fail(f"devices.py: the kit has no PCell {device} in SG13_dev")
    if variant.child_cells() != 0:
        fail(f"devices.py: {device} {params} has subcells, which are not copied")

    # static copy under the variant's own name, shapes and texts as drawn
    name = variant_name(device, params)
    static = layout.create_cell(name)
    for layer in layout.layer_indexes():
        static.shapes(layer).insert(variant.shapes(layer))
    variant.delete()

    # resistors lie across the row, so that each head can leave up or down
    if device != "npn13G2":
        static.transform(pya.Trans(pya.Trans.R90))

    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_cell(static.cell_index())
    layout.write(os.path.join(out, name + ".gds"), options)
    with open(os.path.join(out, name + ".pins"), "w") as handle:
        handle.write("\n".join(describe(layout, static, device)) + "\n")


out = globals().get("out")
devices = globals().get("devices")
if not out or devices is None:
    fail("devices.py: give -rd out=DIR -rd devices=LIST")
os.makedirs(out, exist_ok=True)
for device, params in parse(devices):
    build(device, params, out)
