import pathlib
import re

import pytest

from kelbiq import synth

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = {"G": ("inp", "inn"), "J": ("inp", "inn"), "I": ("inp", "inn"), "C": ("v2p", "v2n"),
           "F": ("v2p", "v2n"), "A": ("v1p", "v1n"), "P": ("v2p", "v2n"), "Q0": ("inp", "inn"),
           "Q1": ("inp", "inn"), "Fs": ("v3p", "v3n")}
CELL = {"G": "int1", "C": "int1", "A": "int2", "F": "int2", "J": "int2", "I": "int2",
        "P": "sec", "Q0": "sec", "Q1": "sec", "Fs": "sec"}
# the unswitched I branch is used in second-order mode alone, through its mode switch
SWITCH = {"I": "i2"}


def instances(cell, root=ROOT):
    """Instance lines of a SPICE level with their continuation lines joined."""
    text = (root / "spice" / f"{cell}.spice").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


def left_plate_sources(branch, root=ROOT):
    """The source net of each side's left plate, as wired."""
    cell = CELL[branch]
    found = {}
    for words in instances(cell, root):
        match = re.fullmatch(rf"x{SWITCH.get(branch, branch.lower())}_([pn])_in", words[0])
        if match:
            found[match.group(1)] = words[1]
    return found


def expected_sources(branch):
    crossed = synth.branch_table(synth.branches3())[branch]["crossed"]
    plain, swapped = SOURCES[branch]
    return {"p": swapped, "n": plain} if crossed else {"p": plain, "n": swapped}


@pytest.mark.parametrize("branch", sorted(SOURCES))
def test_wired_polarity_is_the_synthesised_one(branch):
    assert left_plate_sources(branch) == expected_sources(branch)


def test_wiring_reader_sees_a_flipped_branch(tmp_path):
    text = (ROOT / "spice" / "int2.spice").read_text()
    flipped = text.replace("xj_p_in inn ", "xj_p_in inp ").replace("xj_n_in inp ", "xj_n_in inn ")
    assert flipped != text
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "int2.spice").write_text(flipped)
    assert left_plate_sources("J", tmp_path) != expected_sources("J")
