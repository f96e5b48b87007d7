# ----------------------------------------------------------------------------
# test_design.py : capacitor arrays of the model against the circuits
# ----------------------------------------------------------------------------
import pathlib
import re

import pytest

from model import design

CIRCUITS = pathlib.Path(__file__).resolve().parent.parent / "circuits"
MIM = re.compile(r"^(X\S+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", re.I)


def units(cell, prefix):
    found = []
    for line in (CIRCUITS / f"{cell}.spice").read_text().splitlines():
        match = MIM.match(line)
        if match and re.fullmatch(prefix + r"\d*", match.group(1), re.I):
            found.append((float(match.group(2)), float(match.group(3))))
    return found


@pytest.mark.parametrize("array, cell, prefix", [
    (design.CS1, "antrate_int1", "XCSA"),
    (design.CI1, "antrate_int1", "XCIA"),
    (design.CH, "antrate_hold", "XCHP"),
    (design.CS2, "antrate_int2", "XCSP"),
    (design.CD2, "antrate_int2", "XCDP"),
    (design.CI2, "antrate_int2", "XCIP"),
])
def test_arrays_match_the_netlists(array, cell, prefix):
    found = units(cell, prefix)
    assert len(found) == array.units
    assert all(size == (array.w_um, array.l_um) for size in found)


def test_nominal_code_sits_mid_range():
    assert 96 <= design.nominal_code() <= 160
