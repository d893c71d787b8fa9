"""Port labels on metal in the top cell, and the pin list that a parent cell reads."""

import json
from dataclasses import dataclass

import klayout.db as db

from .kit import LABEL_DATATYPE, LAYERS, PIN_DATATYPE


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str          # met1, met2 or met3
    box: db.DBox


def place_pins(layout, cell, pins):
    for pin in pins:
        number, _ = LAYERS[pin.layer]
        label = layout.layer(number, LABEL_DATATYPE)
        shape = layout.layer(number, PIN_DATATYPE)
        cell.shapes(label).insert(db.DText(pin.name, db.DTrans(pin.box.center().x, pin.box.center().y)))
        cell.shapes(shape).insert(pin.box)


def write_pin_list(path, cell_name, pins):
    rows = [{"name": pin.name, "layer": pin.layer, "gds": list(LAYERS[pin.layer]),
             "box_um": [round(value, 4) for value in (pin.box.left, pin.box.bottom, pin.box.right, pin.box.top)]} for pin in pins]
    path.write_text(json.dumps({"cell": cell_name, "pins": rows}, indent=1) + "\n")


def read_pin_list(path):
    data = json.loads(path.read_text())
    return data["cell"], [Pin(row["name"], row["layer"], db.DBox(*row["box_um"])) for row in data["pins"]]
