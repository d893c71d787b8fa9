"""The tile's locked corners, read from its limits file."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "vco.limits.toml"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"        # passive corner: typical, high or low
    cap: str = "typical"


def locked_corners(path=LIMITS):
    """The [[corner]] tables of a limits file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"limits: {path} does not exist")
    try:
        tables = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"limits: {path} is no TOML file ({error})") from None
    if not tables:
        raise CornerError(f"limits: {path} names no [[corner]]")
    found = []
    for table in tables:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in table]
        if missing:
            raise CornerError(f"limits: a corner of {path} gives no {', '.join(missing)}")
        try:
            found.append(Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]),
                                table.get("res", "typical"), table.get("cap", "typical")))
        except (TypeError, ValueError):
            raise CornerError(f"limits: corner {table['name']} of {path} has a vdd or temp that is no number") from None
    return found
