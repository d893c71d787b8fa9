import re

import pytest

from nemo_tiles.analysis import corners
from nemo_tiles.analysis.corners import CornerError


def test_locked_corners_in_their_order():
    found = corners.locked_corners()
    assert [corner.name for corner in found] == ["tt_27C_1v80", "ss_125C_1v62", "ff_n40C_1v98"]
    assert (found[1].process, found[1].vdd, found[1].temp, found[1].res, found[1].cap) == ("ss", 1.62, 125.0,
                                                                                           "high", "high")
    assert found[0].res == found[0].cap == "typical"


@pytest.mark.parametrize("text, words", [
    ("kind = \"analog\"\n", "names no [[corner]]"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\n", "gives no temp"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 27\n", "no number"),
    ("[[corner\n", "no TOML"),
])
def test_garbled_limits_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=re.escape(words)):
        corners.locked_corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CornerError, match="does not exist"):
        corners.locked_corners(tmp_path / "none.toml")
