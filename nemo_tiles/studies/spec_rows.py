"""The tile's locked specification rows, as the core studies judge their figures against them."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "vco.limits.toml"


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    least: float | None = None      # min of the row
    most: float | None = None       # max of the row
    corners: tuple = ()             # empty for every corner

    def margin(self, value):
        """Distance from value to the limit, positive when the row holds; None for no value."""
        if value is None:
            return None
        return value - self.least if self.least is not None else self.most - value

    def holds(self, value):
        return value is not None and self.margin(value) >= 0

    def applies(self, corner_name):
        return not self.corners or corner_name in self.corners

    @property
    def limit_text(self):
        return f"min {self.least:g} {self.unit}" if self.least is not None else f"max {self.most:g} {self.unit}"


def row(name, path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise RowError(f"{path}: cannot be read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise RowError(f"{path}: not TOML ({error})") from None
    found = [entry for entry in data.get("spec", []) if entry.get("name") == name]
    if len(found) != 1:
        raise RowError(f"{path}: {len(found)} [[spec]] rows named {name}, not one")
    entry = found[0]
    bounds = [key for key in ("min", "max") if key in entry]
    if len(bounds) != 1:
        raise RowError(f"{path}: row {name} must give exactly one of min and max")
    try:
        value = float(entry[bounds[0]])
    except (TypeError, ValueError):
        raise RowError(f"{path}: row {name} has a {bounds[0]} that is no number") from None
    if not math.isfinite(value):
        raise RowError(f"{path}: row {name} has a {bounds[0]} of {value}")
    corners = entry.get("corners", [])
    if not isinstance(corners, list) or not all(isinstance(corner, str) for corner in corners):
        raise RowError(f"{path}: row {name} has corners that are not a list of names")
    return Row(name, str(entry.get("figure", "")), str(entry.get("unit", "")),
               value if bounds[0] == "min" else None, value if bounds[0] == "max" else None, tuple(corners))
