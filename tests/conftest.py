import json
import pathlib
import subprocess

import pytest

from kelbiq import stimulus, synth

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def synthesis():
    return synth.synthesis()


@pytest.fixture(scope="session")
def units(synthesis):
    return synthesis["units"]


@pytest.fixture(scope="session")
def tone_case(units):
    return stimulus.tone_case(units)[0]


@pytest.fixture(scope="session")
def sweep_case(units):
    return stimulus.sweep_case(units)


def case_file(name):
    return json.loads((CASES / f"{name}.json").read_text())


def compile_with_model(folder, name, source_text):
    """An Icarus program of a testbench and the real-number model."""
    source = folder / f"{name}.sv"
    source.write_text(source_text)
    program = folder / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(source),
                             str(ROOT / "model" / "kelbiq_model.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return program

