import json
import re

import pytest

from conftest import ROOT

SCALE = {"n": 1e-9, "u": 1e-6}


def seconds(text):
    return float(text[:-1]) * SCALE[text[-1]]


def deck(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text()


def case(bench):
    return json.loads((ROOT / "tests" / "cases" / f"{bench}.json").read_text())


def tran(bench):
    [line] = re.findall(r"^tran (.*)$", deck(bench), re.MULTILINE)
    fields = line.split()
    return [seconds(field) for field in fields[1:] if field != "uic"]


@pytest.mark.parametrize("bench", ["tone", "sweep", "startup", "ratio"])
def test_record_covers_the_case_and_little_more(bench):
    stop = tran(bench)[0]
    assert case(bench)["stop_time"] - 1e-12 <= stop < case(bench)["stop_time"] + 0.5e-6


@pytest.mark.parametrize("bench", ["tone", "sweep"])
def test_saving_starts_before_the_first_sample(bench):
    settings = case(bench)
    first_sample = settings["first_rise"] + settings["settle_periods"] * settings["period"] - settings["output_lead"]
    start = tran(bench)[1]
    assert first_sample - 0.5e-6 < start < first_sample


def test_tone_power_window_is_the_record():
    settings = case("tone")
    begin = settings["first_rise"] + settings["settle_periods"] * settings["period"]
    end = begin + settings["samples"] * settings["period"]
    windows = re.findall(r"^meas tran \w+ avg \S+ from=(\S+) to=(\S+)$", deck("tone"), re.MULTILINE)
    assert len(windows) == 2
    for low, high in windows:
        assert seconds(low) == pytest.approx(begin, abs=1e-12)
        assert seconds(high) == pytest.approx(end, abs=1e-12)
