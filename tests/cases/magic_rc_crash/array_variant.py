"""A flattened copy of a varactor array with edits, named flat, for bisect.sh --array."""

import sys

import klayout.db as db

LABEL_LAYERS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
RING_LAYERS = [(65, 44), (66, 44), (67, 20), (67, 44), (68, 20), (94, 20)]
BAND = 0.41


def main(source, target, edits):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    top.flatten(True)
    outer = top.bbox()
    band = int(round(BAND / layout.dbu))
    inner = outer.enlarged(-band - int(round(0.2 / layout.dbu)), -band - int(round(0.2 / layout.dbu)))

    for edit in edits:
        key, _, value = edit.partition("=")
        # only the labels named stay
        if key == "labels":
            keep = set(value.split(",")) if value else set()
            for layer in LABEL_LAYERS.values():
                shapes = top.shapes(layout.layer(*layer))
                for shape in list(shapes.each(db.Shapes.STexts)):
                    if shape.text_string not in keep:
                        shapes.erase(shape)
        # the B label stays where the ring was
        elif key == "noring":
            for layer in RING_LAYERS:
                shapes = top.shapes(layout.layer(*layer))
                for shape in list(shapes.each()):
                    if not shape.is_text() and not shape.bbox().inside(inner):
                        shapes.erase(shape)
        # four bars, cut apart at the corners
        elif key == "pieces":
            corners = db.Region()
            size = band + int(round(0.3 / layout.dbu))
            for x, y in ((outer.left, outer.bottom), (outer.right, outer.bottom), (outer.left, outer.top),
                         (outer.right, outer.top)):
                corners.insert(db.Box(x - size, y - size, x + size, y + size))
            for layer in RING_LAYERS:
                index = layout.layer(*layer)
                region = db.Region(top.shapes(index))
                top.shapes(index).clear()
                top.shapes(index).insert(region - corners)
        # B label moved to another layer
        elif key == "blayer":
            for layer in LABEL_LAYERS.values():
                shapes = top.shapes(layout.layer(*layer))
                for shape in list(shapes.each(db.Shapes.STexts)):
                    if shape.text_string == "B":
                        text = shape.text
                        shapes.erase(shape)
                        top.shapes(layout.layer(*LABEL_LAYERS[value])).insert(text)
        else:
            raise SystemExit(f"array_variant: unknown edit {edit}")

    top.name = "flat"
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
