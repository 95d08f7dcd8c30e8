import json
import pathlib
import subprocess
import sys

import pytest

from kelbiq import synth

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run(script, *arguments):
    subprocess.run([sys.executable, str(ROOT / "xschem" / script), *arguments], check=True, cwd=ROOT)


@pytest.mark.parametrize(
    "script, cells",
    [("ota_gen.py", ["ota", "cmfb", "bias"]), ("clkgen_gen.py", ["clkgen"])],
)
def test_committed_schematics_match_their_generator(tmp_path, script, cells):
    run(script, "--out", str(tmp_path))
    for cell in cells:
        assert (tmp_path / f"{cell}.sch").read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text(), cell


def test_capacitor_arrays_match_the_synthesis(tmp_path):
    units = tmp_path / "synthesis.json"
    units.write_text(json.dumps(synth.synthesis()))
    run("capint_gen.py", "--units", str(units), "--out", str(tmp_path))
    for cell in ("capint1", "capint2", "capsec"):
        made = (tmp_path / f"{cell}.sch").read_text().replace(str(units), "build/synthesis.json")
        assert made == (ROOT / "xschem" / f"{cell}.sch").read_text(), cell
