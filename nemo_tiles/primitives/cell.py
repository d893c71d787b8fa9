"""Writing a primitive: GDS, SPICE subcircuit and pin list, all or nothing."""

import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import pins as pinmod
from ..kit import LAYERS
from ..route import check_min_area


@dataclass
class Placed:
    """A device cell placed in the top cell."""
    gds: Path
    cell: str
    trans: db.DCplxTrans


@dataclass
class Primitive:
    name: str
    drawing: object
    placed: list
    pins: list
    spice: str
    notes: dict = field(default_factory=dict)
    wiring: str = None      # every unit with the resistance of the drawn wiring, where the cell gives one


def outputs(out_dir, name):
    out_dir = Path(out_dir)
    return {"gds": out_dir / "gds" / f"{name}.gds",
            "spice": out_dir / "spice" / f"{name}.spice",
            "pins": out_dir / "pins" / f"{name}.pins.json",
            "wiring": out_dir / "wiring" / f"{name}.spice"}


def remove_outputs(out_dir, name):
    for path in outputs(out_dir, name).values():
        if path.exists():
            path.unlink()


def layout_of(primitive):
    layout = db.Layout()
    layout.dbu = 0.001
    for placed in primitive.placed:
        if layout.cell(placed.cell) is None:
            layout.read(str(placed.gds))
            if abs(layout.dbu - 0.001) > 1e-12:
                raise ValueError(f"{placed.gds}: database unit {layout.dbu} um, not 0.001 um")
    top = layout.create_cell(primitive.name)
    for placed in primitive.placed:
        top.insert(db.DCellInstArray(layout.cell(placed.cell).cell_index(), placed.trans))
    for shape in primitive.drawing.shapes:
        top.shapes(layout.layer(*LAYERS[shape.layer])).insert(shape.box)
    pinmod.place_pins(layout, top, primitive.pins)
    for layer, rule_key in (("met1", "met1_area"), ("met2", "met2_area"), ("met3", "met3_area")):
        index = layout.find_layer(*LAYERS[layer])
        if index is not None:
            check_min_area(db.Region(top.begin_shapes_rec(index)), layer, rule_key)
    return layout, top


def write(primitive, out_dir):
    """Writes the three views; on any error no view of the cell is left behind."""
    paths = outputs(out_dir, primitive.name)
    remove_outputs(out_dir, primitive.name)
    if primitive.wiring is None:
        del paths["wiring"]
    layout, top = layout_of(primitive)
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    staged = {key: path.with_name(path.name + ".part") for key, path in paths.items()}
    try:
        for cell in list(layout.each_cell()):
            if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
                layout.delete_cell(cell.cell_index())
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(str(staged["gds"]), options)
        staged["spice"].write_text(primitive.spice)
        if "wiring" in staged:
            staged["wiring"].write_text(primitive.wiring)
        pinmod.write_pin_list(staged["pins"], primitive.name, primitive.pins)
        for key, path in paths.items():
            os.replace(staged[key], path)
    finally:
        for path in staged.values():
            if path.exists():
                path.unlink()
    return paths
