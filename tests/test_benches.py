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
    name = {"startup_top": "startup"}.get(bench, bench)
    return json.loads((ROOT / "tests" / "cases" / f"{name}.json").read_text())


def tran(bench):
    [line] = re.findall(r"^tran (.*)$", deck(bench), re.MULTILINE)
    fields = line.split()
    return [seconds(field) for field in fields[1:] if field != "uic"]


@pytest.mark.parametrize("bench", ["tone", "sweep", "startup", "startup_top", "ratio"])
def test_record_covers_the_case_and_little_more(bench):
    stop = tran(bench)[0]
    assert case(bench)["stop_time"] - 1e-12 <= stop < case(bench)["stop_time"] + 0.5e-6


@pytest.mark.parametrize("bench", ["tone", "sweep"])
def test_saving_starts_before_the_first_sample(bench):
    settings = case(bench)
    first_sample = settings["first_rise"] + settings["settle_periods"] * settings["period"] - settings["output_lead"]
    start = tran(bench)[1]
    assert first_sample - 0.5e-6 < start < first_sample


@pytest.mark.parametrize("bench", ["tone", "startup", "startup_top"])
def test_power_window_is_the_record(bench):
    settings = case(bench)
    begin = settings["first_rise"] + settings["settle_periods"] * settings["period"]
    end = begin + settings["samples"] * settings["period"]
    windows = re.findall(r"^meas tran \w+ avg \S+ from=(\S+) to=(\S+)$", deck(bench), re.MULTILINE)
    assert len(windows) == 2
    for low, high in windows:
        assert seconds(low) == pytest.approx(begin, abs=1e-12)
        assert seconds(high) == pytest.approx(end, abs=1e-12)


# TOP AND TEST CONTROL
def instances(text, cell):
    joined = re.sub(r"\n\+", " ", text)
    return [line.split() for line in joined.splitlines() if line.startswith("x") and line.split()[-1] == cell]


@pytest.mark.parametrize("bench", ["ratio", "startup_top"])
def test_benches_hold_the_top_with_its_sequencer(bench):
    text = deck(bench)
    [top] = instances(text, "kelbiq")
    assert ".include build/sequencer/sequencer.spice" in text
    assert not instances(text, "kelbiq_core")
    pins = "inp inn outp outn out3p out3n vcm iref clk tmode order3 testp testn tlvl tdone vdd vss".split()
    assert len(top) == len(pins) + 2


@pytest.mark.parametrize("pin, leak", [("tmode", "ileak"), ("order3", "ileak_order3")])
def test_startup_leaves_the_mode_pins_open(pin, leak):
    # nothing but the top and a leakage towards vdd reaches the pin
    netlist = deck("startup_top").split(".control")[0].splitlines()[1:]
    devices = [line.split() for line in netlist if line[:1].isalpha()]
    touching = [fields for fields in devices if pin in fields[1:-1]]
    assert [fields[0] for fields in touching] == [leak, "xdut"]
    assert touching[0][1:] == ["vdd", pin, "10n"]


@pytest.mark.parametrize("bench, order3", [("startup", ["order3", "0"]), ("startup3", ["vdd", "order3"])])
def test_core_startup_ties_the_modes(bench, order3):
    text = deck(bench)
    assert ".include benches/startup_core.inc" in text
    text += (ROOT / "benches" / "startup_core.inc").read_text()
    [core] = instances(text, "kelbiq_core")
    assert not instances(text, "kelbiq") and "build/sequencer" not in text
    assert core[10:15] == ["en_sig", "en_loop", "rst", "tsel", "order3"]
    ties = {fields[0]: fields[1:3] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0] in ("ren_sig", "ren_loop", "rrst", "rtsel", "rorder3")}
    assert ties == {"ren_sig": ["vdd", "en_sig"], "ren_loop": ["vdd", "en_loop"],
                    "rrst": ["rst", "0"], "rtsel": ["tsel", "0"], "rorder3": order3}


# SOLVER
# KLU in every transient deck; it breaks .noise, so never in the noise deck
@pytest.mark.parametrize("bench", ["tone", "sweep", "tone3", "sweep3", "ratio", "startup", "startup3",
                                   "startup_top", "model/blocks", "model/record"])
def test_transient_decks_use_klu(bench):
    assert re.search(r"^\.options klu$", deck(bench), re.MULTILINE)


def test_noise_deck_keeps_the_default_solver():
    assert "klu" not in deck("noise").lower()


def test_ratio_drives_tmode_and_order3_through_a_resistance():
    text = deck("ratio")
    assert re.search(r"^rtmode tmode_src tmode \S+$", text, re.MULTILINE)
    assert re.search(r"^rorder3 order3_src order3 \S+$", text, re.MULTILINE)
    assert re.search(r"^vorder3 order3_src 0 0$", text, re.MULTILINE)
    [stimulus] = instances(text, "ratio_stimulus")
    assert "tmode_src" in stimulus


def test_top_pull_downs_and_loads():
    text = (ROOT / "spice" / "kelbiq.spice").read_text()
    pull_downs = [line.split() for line in text.splitlines() if line.startswith("xmpd")]
    assert sorted(fields[1] for fields in pull_downs) == ["order3", "tmode"]
    for pull_down in pull_downs:
        assert pull_down[2:5] == ["vdd", "vss", "vss"]
        assert pull_down[5] == "sky130_fd_pr__nfet_01v8"
        settings = dict(field.split("=") for field in pull_down[6:])
        assert float(settings["L"]) >= 10 * float(settings["W"])
        assert {"ad", "as", "pd", "ps"} <= set(settings)
    for net, load in [("tmode", "20f"), ("order3", "20f"), ("tlvl", "20f"), ("tdone", "20f"),
                      ("en_sig", "100f"), ("en_loop", "100f"), ("rst", "100f"), ("tsel", "100f"),
                      ("mode3", "100f")]:
        assert re.search(rf"^cw_{net} {net} vss {load}$", text, re.MULTILINE), net


def test_sequencer_power_window_holds_whole_periods():
    windows = re.findall(r"^meas tran \w+ \w+ \S+ from=(\S+) to=(\S+)$", deck("sequencer_power"), re.MULTILINE)
    assert windows
    for low, high in windows:
        periods = (seconds(high) - seconds(low)) / 100e-9
        assert periods == pytest.approx(round(periods), abs=1e-9) and round(periods) >= 10
        assert seconds(high) <= tran("sequencer_power")[0]
