import pytest

import synthetic
from conftest import case_file
from kelbiq import measure

CASE = case_file("ratio")


def readings(units, first_error, second_error, sign=1):
    """v1 and v2 at the two read times for ratios off their design by the given shares."""
    low, high = CASE["levels"]
    count = CASE["accumulate_cycles"]
    first = units["G"] / units["D"] * (1 + first_error)
    second = units["J"] / units["B"] * (1 + second_error)
    offset = (0.004, -0.003)
    v1 = [sign * -count * first * level + offset[0] for level in (low, high)]
    v2 = [sign * -count * second * level + offset[1] for level in (low, high)]
    return v1, v2


def held_around(values, times, end, other=0.3, ramp=0.0):
    """A wave that holds each value near its read time and sits elsewhere at other."""
    corners, levels = [0.0], [other]
    for value, moment in zip(values, times):
        corners += [moment - 80e-9, moment - 60e-9, moment + 60e-9, moment + 80e-9]
        levels += [other, value - ramp, value + ramp, other]
    corners.append(end)
    levels.append(other)
    return synthetic.Wave(corners, levels)


def logic(levels, case=CASE, edge=1e-9):
    """A logic pin that takes each cycle's level just after that cycle's check time."""
    steps = [moment - 80e-9 for moment in case["check_times"]]
    return synthetic.steps(steps, [synthetic.VDD * level for level in levels], edge, case["stop_time"])


def record(tmp_path, v1, v2, ramp=0.0, tlvl=None, tdone=None, drop=(), test_common=0.0, out_common=0.0):
    end = CASE["stop_time"]
    first = held_around(v1, CASE["read_times"], end, ramp=ramp)
    second = held_around(v2, CASE["read_times"], end, other=-0.2, ramp=ramp)
    middle = synthetic.constant(synthetic.VCM, end)
    test_middle = synthetic.constant(synthetic.VCM + test_common, end)
    out_middle = synthetic.constant(synthetic.VCM + out_common, end)
    waves = {
        "vdd": synthetic.constant(synthetic.VDD, end),
        "vcm": middle,
        "testp": test_middle + 0.5 * first,
        "testn": test_middle - 0.5 * first,
        "outp": out_middle + 0.5 * second,
        "outn": out_middle - 0.5 * second,
        "tlvl": logic(CASE["tlvl"] if tlvl is None else tlvl),
        "tdone": logic(CASE["tdone"] if tdone is None else tdone),
    }
    for name in drop:
        del waves[name]
    return measure.read_wrdata(synthetic.write(tmp_path / "ratio.dat", waves))


@pytest.mark.parametrize("first_error, second_error", [(0.005, -0.008), (-0.008, 0.005), (0.0, 0.0)])
def test_known_ratio_errors(tmp_path, units, first_error, second_error):
    data = record(tmp_path, *readings(units, first_error, second_error))
    figures = measure.ratio(data, CASE, units)
    assert figures["err1_pct"] == pytest.approx(100 * first_error, abs=1e-9)
    assert figures["err2_pct"] == pytest.approx(100 * second_error, abs=1e-9)
    assert figures["g_over_d"] == pytest.approx(16 / 31 * (1 + first_error), abs=1e-12)
    assert figures["j_over_b"] == pytest.approx(7 / 31 * (1 + second_error), abs=1e-12)


def test_readings_are_window_means(tmp_path, units):
    v1, v2 = readings(units, 0.002, 0.003)
    figures = measure.ratio(record(tmp_path, v1, v2, ramp=0.05), CASE, units)
    assert figures["v1_level0_v"] == pytest.approx(v1[0], abs=1e-12)
    assert figures["v2_level1_v"] == pytest.approx(v2[1], abs=1e-12)
    assert figures["err1_pct"] == pytest.approx(0.2, abs=1e-9)


def test_reversed_sign_reads_minus_200(tmp_path, units):
    figures = measure.ratio(record(tmp_path, *readings(units, 0.0, 0.0, sign=-1)), CASE, units)
    assert figures["err1_pct"] == pytest.approx(-200, abs=1e-9)
    assert figures["err2_pct"] == pytest.approx(-200, abs=1e-9)


def test_swapped_levels_in_case_reverse_the_sign(tmp_path, units):
    data = record(tmp_path, *readings(units, 0.0, 0.0))
    swapped = {**CASE, "levels": CASE["levels"][::-1]}
    assert measure.ratio(data, swapped, units)["err1_pct"] == pytest.approx(-200, abs=1e-9)


def test_read_time_past_the_record_fails(tmp_path, units):
    data = record(tmp_path, *readings(units, 0.0, 0.0))
    late = {**CASE, "read_times": [CASE["read_times"][0], CASE["stop_time"] + 1e-6]}
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.ratio(data, late, units)


def test_missing_test_pin_fails(tmp_path, units):
    data = record(tmp_path, *readings(units, 0.0, 0.0), drop=("testn",))
    with pytest.raises(measure.MeasureError, match="no column testn"):
        measure.ratio(data, CASE, units)


# COMMON MODE AT THE READS
@pytest.mark.parametrize("pins, shift", [("test pins", {"test_common": 0.025}), ("outputs", {"out_common": -0.021})])
def test_common_mode_off_vcm_fails(tmp_path, units, pins, shift):
    data = record(tmp_path, *readings(units, 0.0, 0.0), **shift)
    with pytest.raises(measure.MeasureError, match=f"the {pins}' common mode is"):
        measure.ratio(data, CASE, units)


def test_common_mode_inside_the_limit_passes(tmp_path, units):
    data = record(tmp_path, *readings(units, 0.002, 0.0), test_common=0.019, out_common=-0.019)
    assert measure.ratio(data, CASE, units)["err1_pct"] == pytest.approx(0.2, abs=1e-9)


# SEQUENCE SHOWN ON TLVL AND TDONE
def test_case_sequence():
    # one normal cycle, two arming edges, then reset 4, accumulate 8 and hold 3 at each level
    assert CASE["tlvl"] == [0] * 18 + [1] * 16
    assert CASE["tdone"] == [0] * 33 + [1]
    assert CASE["read_times"] == [CASE["check_times"][17], CASE["check_times"][33]]


@pytest.mark.parametrize("cycle", [17, 19])
def test_level_shown_a_cycle_late_or_early_fails(tmp_path, units, cycle):
    tlvl = list(CASE["tlvl"])
    tlvl[cycle] = 1 - tlvl[cycle]
    data = record(tmp_path, *readings(units, 0.0, 0.0), tlvl=tlvl)
    with pytest.raises(measure.MeasureError, match=f"tlvl is {tlvl[cycle]} in cycle {cycle}"):
        measure.ratio(data, CASE, units)


def test_done_missing_at_the_last_read_fails(tmp_path, units):
    data = record(tmp_path, *readings(units, 0.0, 0.0), tdone=[0] * len(CASE["tdone"]))
    with pytest.raises(measure.MeasureError, match="tdone is 0 in cycle 33"):
        measure.ratio(data, CASE, units)


def test_done_a_cycle_early_fails(tmp_path, units):
    tdone = list(CASE["tdone"])
    tdone[32] = 1
    data = record(tmp_path, *readings(units, 0.0, 0.0), tdone=tdone)
    with pytest.raises(measure.MeasureError, match="tdone is 1 in cycle 32"):
        measure.ratio(data, CASE, units)


def test_logic_pin_between_levels_fails(tmp_path, units):
    data = record(tmp_path, *readings(units, 0.0, 0.0), tlvl=[0.5] * len(CASE["tlvl"]))
    with pytest.raises(measure.MeasureError, match="tlvl sits at 0.50 of the supply in cycle 0"):
        measure.ratio(data, CASE, units)


@pytest.mark.parametrize("name", ["tlvl", "tdone", "vdd", "vcm"])
def test_missing_logic_column_fails(tmp_path, units, name):
    data = record(tmp_path, *readings(units, 0.0, 0.0), drop=(name,))
    with pytest.raises(measure.MeasureError, match=f"no column {name}"):
        measure.ratio(data, CASE, units)


def test_case_with_uneven_sequence_fails(tmp_path, units):
    data = record(tmp_path, *readings(units, 0.0, 0.0))
    short = {**CASE, "tdone": CASE["tdone"][:-1]}
    with pytest.raises(measure.MeasureError, match="differ in length"):
        measure.ratio(data, short, units)
