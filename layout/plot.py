import json
import os
import re
import sys

# BLOCKS
# Instance cells of each leaf's top cell, grouped under the name that the picture gives
# them. A name with # is given to each instance apart, numbered from the west. A cell that
# no pattern takes is labelled with its own name.
BLOCKS = {
    "lna": [
        ("bank: 4 switches and C_BB", r"arm"),
        ("C_in", r"cin_array"),
        ("M1 and replica", r"m1r?"),
        ("M2 and replicas", r"m2.*"),
        ("PMOS loads", r"pl.*"),
        ("load poly", r"rl.*"),
        ("R_X, replica poly", r"rx|rr|rd.*"),
        ("R_F, clamps", r"rf|off.*"),
        ("C_G", r"cg"),
        ("C_F", r"cf"),
    ],
    "mixer": [
        ("switch quad #", r"mixer_quad"),
        ("coupling C", r"mixer_couple"),
        ("C_mx", r"mixer_cmx"),
    ],
    "cbuf": [
        ("CG device", r"cbuf_cg"),
        ("input R", r"cbuf_rs"),
        ("R_B", r"cbuf_rb"),
        ("C_B", r"cbuf_cb"),
        ("clamp", r"cbuf_sw"),
    ],
    "phgen": [("gate #", r"phgen_gate")],
    "lodrv": [("bank driver #", r"lodrv_bank"), ("mixer driver #", r"lodrv_mixer")],
}
IMAGE_WIDTH = 1800  # pixels of the rendered layout
FONT = 7


# RENDER

def render(layout, base):
    """The layout without its texts as BASE.png, and its box, pins and instances as BASE.json."""
    import klayout.db as db
    import klayout.lay as lay

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layout) or not os.path.isfile(properties):
        raise SystemExit(f"plot: missing {layout} or {properties}")

    source = db.Layout()
    source.read(layout)
    top = source.top_cell()
    box = top.dbbox()
    pins = []
    for index in source.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                pins.append({"name": shape.text_string, "x": shape.text_dpos.x, "y": shape.text_dpos.y})
    instances = [{"cell": inst.cell.name, "box": list(_edges(inst.dbbox()))} for inst in top.each_inst()]
    if not pins:
        raise SystemExit(f"plot: {layout} has no pin labels")

    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    height = round(IMAGE_WIDTH * box.height() / box.width())
    view.save_image_with_options(base + ".png", IMAGE_WIDTH, height, 0, 0, 0, box, False)
    with open(base + ".json", "w") as handle:
        json.dump({"cell": top.name, "box": list(_edges(box)), "pins": pins, "instances": instances}, handle,
                  indent=1)


def _edges(box):
    return box.left, box.bottom, box.right, box.top


# ANNOTATE

def blocks_of(cell, instances):
    """Label and bounding box of each block, from the instances' cells."""
    groups, count = {}, {}
    for inst in sorted(instances, key=lambda inst: (inst["box"][0] + inst["box"][2], inst["box"][1])):
        label = next((name for name, pattern in BLOCKS.get(cell, []) if re.fullmatch(pattern, inst["cell"])),
                     inst["cell"])
        if "#" in label:
            count[label] = count.get(label, -1) + 1
            label = label.replace("#", str(count[label]))
        left, bottom, right, top = inst["box"]
        if label in groups:
            old = groups[label]
            groups[label] = (min(old[0], left), min(old[1], bottom), max(old[2], right), max(old[3], top))
        else:
            groups[label] = (left, bottom, right, top)
    return groups


def nearest_edge(box, x, y):
    left, bottom, right, top = box
    distances = {"left": x - left, "right": right - x, "bottom": y - bottom, "top": top - y}
    return min(distances, key=distances.get)


def spread(positions, gap, low, high):
    """Label positions near the given ones, in the same order, at least gap apart and inside [low, high]."""
    order = sorted(range(len(positions)), key=lambda k: positions[k])
    placed = [positions[k] for k in order]
    for k in range(1, len(placed)):
        placed[k] = max(placed[k], placed[k - 1] + gap)
    # what runs past the end is pushed back, and the group is then centred on its pins
    if placed and placed[-1] > high:
        placed[-1] = high
        for k in range(len(placed) - 2, -1, -1):
            placed[k] = min(placed[k], placed[k + 1] - gap)
    if placed and placed[0] < low:
        raise ValueError("the labels do not fit beside the edge")
    result = [0.0] * len(positions)
    for k, value in zip(order, placed):
        result[k] = value
    return result


def annotate(base, image, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt

    with open(base + ".json") as handle:
        data = json.load(handle)
    picture = mpimg.imread(base + ".png")
    left, bottom, right, top = data["box"]
    width, height = right - left, top - bottom
    margin = 0.3 * max(width, height)
    view = (left - margin, bottom - 0.7 * margin, right + margin, top + 0.7 * margin)

    inches = 9.0
    figure, axes = plt.subplots(figsize=(inches, inches * (view[3] - view[1]) / (view[2] - view[0])))
    axes.imshow(picture, extent=(left, right, bottom, top), interpolation="antialiased")
    axes.set_xlim(view[0], view[2])
    axes.set_ylim(view[1], view[3])
    axes.set_aspect("equal")
    # one line of text in layout units
    line = 1.6 * FONT / 72 / inches * (view[2] - view[0])

    # BLOCK OUTLINES AND NAMES
    groups = blocks_of(data["cell"], data["instances"])
    side = []
    for label, (b_left, b_bottom, b_right, b_top) in groups.items():
        axes.add_patch(plt.Rectangle((b_left, b_bottom), b_right - b_left, b_top - b_bottom, fill=False,
                                     edgecolor="white", linestyle="--", linewidth=0.8))
        # a large block is named inside its top edge, clear of what it holds in the middle
        if b_right - b_left > 0.18 * width and b_top - b_bottom > 0.1 * height:
            axes.text((b_left + b_right) / 2, b_top - line, label, ha="center", va="top",
                      fontsize=FONT + 1, bbox=dict(facecolor="white", alpha=0.85, edgecolor="none", pad=1.5))
        else:
            side.append((label, (b_left + b_right) / 2, (b_bottom + b_top) / 2))
    # small blocks are named in a column at the edge of the picture, on the side they sit
    # nearer, outside the pin names
    for on_left in (True, False):
        names = [item for item in side if (item[1] < (left + right) / 2) == on_left]
        if not names:
            continue
        rows = spread([y for _, _, y in names], 1.4 * line, view[1] + line, view[3] - line)
        column = view[0] + 0.03 * margin if on_left else view[2] - 0.03 * margin
        for (label, x, y), row in zip(names, rows):
            axes.annotate(label, (x, y), (column, row), ha="left" if on_left else "right", va="center", fontsize=FONT,
                          bbox=dict(facecolor="lightyellow", edgecolor="grey", pad=1.5),
                          arrowprops=dict(arrowstyle="-", color="grey", linewidth=0.6))

    # PINS
    # each pin's name sits outside the nearest edge, spread so that no two touch
    by_edge = {}
    for pin in data["pins"]:
        by_edge.setdefault(nearest_edge(data["box"], pin["x"], pin["y"]), []).append(pin)
    for edge, pins in by_edge.items():
        across = edge in ("top", "bottom")
        positions = [pin["x"] if across else pin["y"] for pin in pins]
        low, high = (view[0], view[2]) if across else (view[1], view[3])
        placed = spread(positions, 1.3 * line, low + line, high - line)
        offset = 0.08 * margin
        for pin, position in zip(pins, placed):
            if edge == "top":
                where, style = (position, top + offset), dict(rotation=90, ha="center", va="bottom")
            elif edge == "bottom":
                where, style = (position, bottom - offset), dict(rotation=90, ha="center", va="top")
            elif edge == "left":
                where, style = (left - offset, position), dict(ha="right", va="center")
            else:
                where, style = (right + offset, position), dict(ha="left", va="center")
            axes.plot(pin["x"], pin["y"], "o", color="red", markersize=2)
            axes.annotate(pin["name"], (pin["x"], pin["y"]), where, fontsize=FONT, color="darkred",
                          arrowprops=dict(arrowstyle="-", color="red", linewidth=0.5), **style)

    axes.set_title(f"{data['cell']}, {width:.0f} x {height:.0f} um, {run}", fontsize=FONT + 1)
    axes.set_xlabel("um", fontsize=FONT)
    axes.tick_params(labelsize=FONT - 1)
    figure.tight_layout()
    figure.savefig(image, dpi=150)
    plt.close(figure)


def main(argv):
    if len(argv) == 4 and argv[1] == "render":
        render(argv[2], argv[3])
        return 0
    if len(argv) == 5 and argv[1] == "annotate":
        annotate(argv[2], argv[3], argv[4])
        return 0
    print("usage: plot.py render LAYOUT.gds BASE | annotate BASE IMAGE.png RUN", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
