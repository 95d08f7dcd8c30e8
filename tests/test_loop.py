import math

import numpy as np
import pytest

import synthetic
from kelbiq import measure

FREQUENCIES = np.geomspace(1e3, 1e10, 701)


def two_pole(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def two_pole_with_margin(margin):
    """A two-pole loop whose unity crossing is 1000 times its first pole."""
    crossing = 50e6
    second = crossing / math.tan(math.radians(180 - margin - math.degrees(math.atan(1000))))
    gain = math.hypot(1, 1000) * math.hypot(1, crossing / second)
    return two_pole(FREQUENCIES, gain, crossing / 1000, second)


# PHASE MARGIN
def test_two_pole_margin():
    # The crossing sits at p2 / sqrt(3) and 1000 times p1, so PM is 180 - atan(1000) - 30 degrees
    second = 100e6
    crossing = second / math.sqrt(3)
    gain = math.sqrt(1 + 1000**2) * math.sqrt(1 + 1 / 3)
    margin = measure.phase_margin(FREQUENCIES, two_pole(FREQUENCIES, gain, crossing / 1000, second))
    assert margin == pytest.approx(60 + math.degrees(math.atan(1 / 1000)), abs=0.02)


def test_three_pole_margin_is_negative():
    # Three equal poles crossing at tan(70 degrees) times the pole leave 180 - 210 degrees
    pole = 1e6
    loop = (1 / math.cos(math.radians(70)) ** 3) / (1 + 1j * FREQUENCIES / pole) ** 3
    assert measure.phase_margin(FREQUENCIES, loop) == pytest.approx(-30.0, abs=0.05)


def test_loop_below_unity_fails():
    with pytest.raises(measure.MeasureError, match="never crosses unity"):
        measure.phase_margin(FREQUENCIES, two_pole(FREQUENCIES, 0.5, 1e3, 1e8))


def test_loop_above_unity_everywhere_fails():
    with pytest.raises(measure.MeasureError, match="never crosses unity"):
        measure.phase_margin(FREQUENCIES[:100], two_pole(FREQUENCIES[:100], 1e6, 1e3, 1e9))


def test_positive_feedback_fails():
    with pytest.raises(measure.MeasureError, match="not negative"):
        measure.phase_margin(FREQUENCIES, -two_pole(FREQUENCIES, 1e4, 1e3, 1e8))


def test_falling_frequencies_fail():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCIES[::-1], two_pole(FREQUENCIES[::-1], 1e4, 1e3, 1e8))


# TIAN PROBE
def network(freq, load=200e3):
    """Admittances of a one-stage amplifier with a resistive and capacitive feedback divider.

    Nodes are the output o, the feedback node f and the amplifier input g. The
    transconductor draws gm v(g) out of o, and g sees only its own capacitance, so
    the whole loop passes through the control of the transconductor.
    """
    s = 2j * np.pi * np.asarray(freq)
    gm, co = 1e-3, 0.5e-12
    rf, cf, rs, cs = 300e3, 0.3e-12, 100e3, 0.6e-12
    feedback = 1 / rf + s * cf
    matrix = np.zeros(s.shape + (3, 3), dtype=complex)
    matrix[..., 0, 0] = 1 / load + s * co + feedback
    matrix[..., 0, 1] = -feedback
    matrix[..., 0, 2] = gm
    matrix[..., 1, 0] = -feedback
    matrix[..., 1, 1] = feedback + 1 / rs + s * cs
    matrix[..., 2, 2] = s * 0.2e-12
    return matrix, gm


def return_ratio(freq, load=200e3):
    """Return ratio of the transconductor with f and g joined: its control with a unit source in its place."""
    matrix, gm = network(freq, load)
    joined = np.stack([
        np.stack([matrix[..., 0, 0], matrix[..., 0, 1]], axis=-1),
        np.stack([matrix[..., 1, 0], matrix[..., 1, 1] + matrix[..., 2, 2]], axis=-1),
    ], axis=-2)
    drive = np.broadcast_to(np.array([-gm, 0], dtype=complex), joined.shape[:-1])
    return -np.linalg.solve(joined, drive[..., None])[..., 1, 0]


def probe_run(freq, x_side, other_side, volts, amps, load=200e3):
    """v(x) and i(Vi) with Vi from x to the other side and Ii into x."""
    matrix, _ = network(freq, load)
    full = np.zeros(matrix.shape[:-2] + (4, 4), dtype=complex)
    full[..., :3, :3] = matrix
    full[..., x_side, 3] = 1
    full[..., other_side, 3] = -1
    full[..., 3, x_side] = 1
    full[..., 3, other_side] = -1
    drive = np.zeros(matrix.shape[:-2] + (4,), dtype=complex)
    drive[..., x_side] = amps
    drive[..., 3] = volts
    solved = np.linalg.solve(full, drive[..., None])[..., 0]
    return solved[..., x_side], solved[..., 3]


@pytest.mark.parametrize("x_side, other_side", [(2, 1), (1, 2)])
@pytest.mark.parametrize("load", [200e3, 20e3])
def test_tian_loop_gain_is_the_return_ratio(x_side, other_side, load):
    freq = np.geomspace(1e3, 1e10, 141)
    v_voltage, i_voltage = probe_run(freq, x_side, other_side, 1, 0, load)
    v_current, i_current = probe_run(freq, x_side, other_side, 0, 1, load)
    expected = return_ratio(freq, load)
    measured = measure.tian_loop_gain(v_voltage, i_voltage, v_current, i_current)
    assert np.abs(measured / expected - 1).max() < 1e-9
    assert expected[0].real == pytest.approx(1e-3 * (load * 400e3 / (load + 400e3)) / 4, rel=1e-3)


def test_tian_runs_swapped_give_another_answer():
    freq = np.geomspace(1e3, 1e10, 141)
    v_voltage, i_voltage = probe_run(freq, 2, 1, 1, 0)
    v_current, i_current = probe_run(freq, 2, 1, 0, 1)
    swapped = measure.tian_loop_gain(v_current, i_current, v_voltage, i_voltage)
    assert np.abs(swapped / return_ratio(freq) - 1).max() > 0.1


# COMMAND LINE
def write_loop_files(folder, margins, real=False):
    """One file per state, amplifier and mode, whose probe quantities give a two-pole
    loop with the margin named for it (62 degrees where none is named)."""
    for state in measure.LOOP_STATES:
        synthetic.write_gates(folder, state)
        synthetic.write_keepers(folder, state)
        for amplifier in measure.STATE_AMPLIFIERS[state]:
            for mode in ("dm", "cm"):
                name = f"{state}_{amplifier}_{mode}"
                loop = two_pole_with_margin(margins.get(name, 80.0))
                # with the other three quantities zero the formula reduces to T / (1 + T)
                share = loop / (1 + loop)
                if real:
                    lines = ["frequency v_voltage i_voltage v_current i_current"]
                    lines += [f"{f:.6e} {v.real:.6e} 0 0 0" for f, v in zip(FREQUENCIES, share)]
                    (folder / f"loop_{name}.dat").write_text("\n".join(lines) + "\n")
                    continue
                zero = np.zeros_like(share)
                vectors = {"v_voltage": share, "i_voltage": zero, "v_current": zero, "i_current": zero}
                synthetic.write_complex(folder / f"loop_{name}.dat", FREQUENCIES, vectors)


@pytest.mark.parametrize("order", [(62.0, 71.0), (71.0, 62.0)])
def test_least_margin_in_both_orders(tmp_path, capsys, order):
    write_loop_files(tmp_path, {"phase2_1_dm": order[0], "reset_2_cm": order[1]})
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 0
    shown = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(shown["pm_deg"]) == pytest.approx(62.0, abs=0.02)
    assert float(shown["pm_phase2_1_dm_deg"]) == pytest.approx(order[0], abs=0.02)
    assert float(shown["pm_reset_2_cm_deg"]) == pytest.approx(order[1], abs=0.02)
    assert float(shown["pm_testhold_1_dm_deg"]) == pytest.approx(80.0, abs=0.02)
    assert float(shown["pm_phase1_3_3_dm_deg"]) == pytest.approx(80.0, abs=0.02)
    assert "pm_phase1_3_dm_deg" not in shown


def test_section_margin_counts_in_third_order_states(tmp_path, capsys):
    write_loop_files(tmp_path, {"phase2_3_3_dm": 61.0})
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 0
    shown = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(shown["pm_deg"]) == pytest.approx(61.0, abs=0.02)


def test_real_probe_vectors_fail(tmp_path, capsys):
    write_loop_files(tmp_path, {}, real=True)
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "not complex" in capsys.readouterr().err


def test_missing_state_fails(tmp_path, capsys):
    write_loop_files(tmp_path, {})
    (tmp_path / "loop_testhold_2_cm.dat").unlink()
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "loop_testhold_2_cm.dat: no such data file" in capsys.readouterr().err


def test_missing_probe_vector_fails(tmp_path, capsys):
    write_loop_files(tmp_path, {})
    zero = np.zeros(FREQUENCIES.size)
    vectors = {"v_voltage": zero, "i_voltage": zero, "v_current": zero}
    synthetic.write_complex(tmp_path / "loop_phase1_1_dm.dat", FREQUENCIES, vectors)
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "no i_current" in capsys.readouterr().err


def test_loop_that_never_crosses_fails(tmp_path, capsys):
    write_loop_files(tmp_path, {})
    low = two_pole(FREQUENCIES, 0.5, 1e3, 1e8)
    share = low / (1 + low)
    zero = np.zeros_like(share)
    vectors = {"v_voltage": share, "i_voltage": zero, "v_current": zero, "i_current": zero}
    synthetic.write_complex(tmp_path / "loop_reset_1_dm.dat", FREQUENCIES, vectors)
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "never crosses unity" in capsys.readouterr().err


# GATE CHECK
def test_gate_levels_of_the_states():
    # phase 1 runs G and C into INT1; test hold parks every set with tsel on and p1 high
    phase1 = measure.gate_levels(measure.LOOP_STATES["phase1"])
    assert (phase1["sig_sum1e"], phase1["sig_lcm2"], phase1["loop_in2"], phase1["p1_b"]) == (1, 0, 0, 0)
    hold = measure.gate_levels(measure.LOOP_STATES["testhold"])
    assert (hold["sig_sum1e"], hold["sig_rcm2e"], hold["loop_in2"], hold["loop_lcm1"]) == (0, 1, 1, 0)
    assert (hold["tsel_q"], hold["rst_q"], hold["p1"]) == (1, 0, 1)
    phase2 = measure.gate_levels(measure.LOOP_STATES["phase2"])
    assert (phase2["loop_sum2e"], phase2["loop_sum1e"], phase2["sig_rcm2e_b"]) == (1, 0, 0)


@pytest.mark.parametrize("net", ["sig_sum1e", "loop_rcm2e_b", "tsel_q", "p1_b"])
def test_gate_off_its_rail_fails(tmp_path, capsys, net):
    write_loop_files(tmp_path, {})
    synthetic.write_gates(tmp_path, "testhold", wrong=(net,))
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert f"testhold: {net} not at the rail" in capsys.readouterr().err


def test_missing_gate_file_fails(tmp_path, capsys):
    write_loop_files(tmp_path, {})
    (tmp_path / "gates_reset.txt").unlink()
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "gates_reset.txt: no such file" in capsys.readouterr().err


def test_garbled_gate_file_fails(tmp_path, capsys):
    write_loop_files(tmp_path, {})
    (tmp_path / "gates_phase2.txt").write_text("v(vdd) = 1.8\np1 is high\n")
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "line 2 is not" in capsys.readouterr().err


# KEEPER CHECK
@pytest.mark.parametrize("order", [(3e-12, 8.2e-8), (8.2e-8, 3e-12)])
def test_largest_keeper_current_in_both_orders(tmp_path, capsys, order):
    write_loop_files(tmp_path, {})
    synthetic.write_keepers(tmp_path, "phase2", {"rst_l1": -order[0]})
    synthetic.write_keepers(tmp_path, "testhold", {"tsel_g": order[1]})
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 0
    shown = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(shown["keeper_na"]) == pytest.approx(82.0, rel=1e-5)


@pytest.mark.parametrize("current", [2e-7, -2e-7, float("nan")])
def test_keeper_carrying_current_fails(tmp_path, capsys, current):
    write_loop_files(tmp_path, {})
    synthetic.write_keepers(tmp_path, "reset", {"rst_g": current})
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "reset: the keepers of rst_g carry more than" in capsys.readouterr().err


def test_missing_keeper_fails(tmp_path, capsys):
    write_loop_files(tmp_path, {})
    (tmp_path / "keepers_phase1.txt").write_text("keep_en_sig_l1 = 1e-12\nkeep_rst_l1 = 1e-12\n")
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "phase1: no keeper current for en_loop_l1, tsel_l1" in capsys.readouterr().err


def test_missing_keeper_file_fails(tmp_path, capsys):
    write_loop_files(tmp_path, {})
    (tmp_path / "keepers_testhold.txt").unlink()
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "keepers_testhold.txt: no such file" in capsys.readouterr().err


def test_garbled_keeper_file_fails(tmp_path, capsys):
    write_loop_files(tmp_path, {})
    (tmp_path / "keepers_reset.txt").write_text("keep_rst_g = 1e-12\nkeep_tsel_g = small\n")
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "keepers_reset.txt: line 2 has no number" in capsys.readouterr().err


def test_first_amplifier_alone(tmp_path, capsys):
    write_loop_files(tmp_path, {"phase2_1_dm": 66.0, "reset_2_cm": 61.0})
    (tmp_path / "loop_testhold_2_cm.dat").unlink()
    assert measure.main(["loop", "--dir", str(tmp_path), "--amplifiers", "1"]) == 0
    shown = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(shown["pm_deg"]) == pytest.approx(66.0, abs=0.02)
    assert not any("_2_" in name for name in shown)
