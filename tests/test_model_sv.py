import subprocess

import numpy as np
import pytest

from conftest import compile_with_model
from kelbiq import model_bench, synth

# The testbench switches order3 after a given number of periods and writes x, out and out3
# just after every rising edge, as the record does.
MODE_RUN = """\
`timescale 1ns / 1ps
module mode_run;

  logic clk = 1'b0;
  logic order3 = 1'b0;
  real x = 0.0;
  real out, out3, test;

  kelbiq_model dut (
    .clk(clk), .x(x), .en_sig(1'b1), .en_loop(1'b1), .rst(1'b0), .tsel(1'b0), .order3(order3),
    .out(out), .out3(out3), .test(test)
  );

  initial begin
    string input_path, output_path;
    int input_file, output_file, period, switch_period;
    real value;

    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "mode_run: no +input=PATH");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "mode_run: no +output=PATH");
    if (!$value$plusargs("switch=%d", switch_period)) $fatal(1, "mode_run: no +switch=PERIOD");
    input_file = $fopen(input_path, "r");
    output_file = $fopen(output_path, "w");

    #50 clk = 1'b1;
    #1;
    period = 0;
    while ($fscanf(input_file, "%f", value) == 1) begin
      if (period == switch_period) order3 = ~order3;
      #3 x = value;
      #46 clk = 1'b0;
      #50 clk = 1'b1;
      #1 $fwrite(output_file, "%.17e %.17e %.17e\\n", x, out, out3);
      period++;
    end
    $fclose(output_file);
    $finish;
  end

endmodule
"""


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def units():
    return synth.load()["units"]


@pytest.fixture(scope="module")
def units3():
    return synth.load()["third_order"]["units"]


@pytest.fixture(scope="module")
def mode_program(tmp_path_factory):
    return compile_with_model(tmp_path_factory.mktemp("mode"), "mode_run", MODE_RUN)


def parameter_file(folder, units, **changes):
    parameters = model_bench.ideal_parameters(units, synth.load()["third_order"]["units"])
    parameters.update(changes)
    path = folder / "model.params"
    model_bench.write_parameters(path, parameters, "test parameters")
    return path


def mode_run(program, path, x, folder, switch):
    """out and out3 of the model with order3 changed before period switch."""
    input_path, output_path = folder / "mode_x.txt", folder / "mode_y.txt"
    np.savetxt(input_path, x, fmt="%.17e")
    result = subprocess.run(["vvp", "-n", str(program), f"+params={path}", f"+input={input_path}",
                             f"+output={output_path}", f"+switch={switch}"], capture_output=True, text=True)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout + result.stderr
    table = np.loadtxt(output_path)
    assert table.shape == (len(x), 3)
    assert np.array_equal(table[:, 0], x)
    return table[:, 1], table[:, 2]


def linear_reference(x, units, inverse_gain, unsettled, section=False):
    """The charge equations with an OTA of gain 1 / inverse_gain at every level, each
    integrating phase ending at the fraction 1 - unsettled of its step. Gives v2, or v3 with
    the section."""
    A, B, C, D, F, G, I, J = (units[name] for name in "ABCDFGIJ")
    k, s = inverse_gain, 1 - unsettled
    v1 = v2 = v3 = last_x = 0.0
    out = []
    for now in x:
        v2a = v2 + I * (now - last_x) / (B + (B + I) * k)
        settled = ((D + D * k) * v1 - G * now + C * v2a) / (D + (D + G + C) * k)
        v1 = v1 + s * (settled - v1)
        if section:
            Bs, Fs, P, Q0, Q1 = (units[name] for name in ("Bs", "Fs", "P", "Q0", "Q1"))
            settled = (((Bs + Bs * k) * v3 + P * v2a + Q0 * now + Q1 * last_x)
                       / (Bs + Fs + (Bs + Fs + P + Q0 + Q1) * k))
            v3 = v3 + s * (settled - v3)
        settled = ((B + (B + I) * k) * v2a - A * v1 - F * v2a - J * now) / (B + (B + I + A + F + J) * k)
        v2 = v2a + s * (settled - v2a)
        last_x = now
        out.append(v3 if section else v2)
    return np.array(out)


def third_order_input(seed, count):
    """A random held input whose first sample is zero, since order3 is captured as the first
    phase 1 ends and the section takes no charge before."""
    x = np.random.default_rng(seed).uniform(-0.4, 0.4, count)
    x[0] = 0.0
    return x


# IDEAL OTA
def test_ideal_model_follows_the_charge_equations(program, units, tmp_path):
    x = np.random.default_rng(11).uniform(-0.5, 0.5, 3000)
    y = model_bench.run_model(program, parameter_file(tmp_path, units), x, tmp_path)
    assert np.max(np.abs(y - synth.charge_run(x, units)[1])) < 1e-9


def test_ideal_model_matches_the_synthesis_at_a_tone(program, units, tmp_path):
    samples, place, settle = 128, 7, 200
    n = np.arange(settle + samples)
    x = 0.3 * np.sin(2 * np.pi * place * n / samples)
    y = model_bench.run_model(program, parameter_file(tmp_path, units), x, tmp_path)
    measured = np.fft.fft(y[settle:])[place] / np.fft.fft(x[settle:])[place]
    expected = synth.h_syn(np.exp(2j * np.pi * place / samples), units)
    assert abs(measured - expected) < 1e-9


def test_ideal_model_passes_dc_without_inversion(program, units, tmp_path):
    y = model_bench.run_model(program, parameter_file(tmp_path, units), np.full(200, 0.25), tmp_path)
    assert y[-1] == pytest.approx(0.25 * units["G"] / units["C"], abs=1e-9)


def test_model_output_lags_the_input_by_no_period(program, units, tmp_path):
    x = np.zeros(20)
    x[5] = 1.0
    y = model_bench.run_model(program, parameter_file(tmp_path, units), x, tmp_path)
    expected = synth.charge_run(x, units)[1]
    assert np.all(y[:5] == 0.0)
    assert y[5] == pytest.approx(expected[5], abs=1e-12)
    assert y[5] != 0.0


# FINITE GAIN AND SETTLING
def test_linear_gain_and_settling_follow_charge_conservation(program, units, tmp_path):
    x = np.random.default_rng(5).uniform(-0.4, 0.4, 2000)
    path = parameter_file(tmp_path, units, int1_inverse_gain_0=1e-3, int2_inverse_gain_0=1e-3,
                          int1_unsettled_0=2e-3, int2_unsettled_0=2e-3)
    y = model_bench.run_model(program, path, x, tmp_path)
    assert np.max(np.abs(y - linear_reference(x, units, 1e-3, 2e-3))) < 1e-9
    assert np.max(np.abs(y - synth.charge_run(x, units)[1])) > 1e-4


def test_dc_gain_with_a_finite_gain(program, units, tmp_path):
    A, C, F, G, J = (units[name] for name in "ACFGJ")
    k = 1 / 300
    expected = (A * G - J * (G + C) * k) / (A * C + F * (G + C) * k + (A + F + J) * (G + C) * k**2)
    path = parameter_file(tmp_path, units, int1_inverse_gain_0=k, int2_inverse_gain_0=k)
    y = model_bench.run_model(program, path, np.full(400, 0.1), tmp_path)
    assert y[-1] == pytest.approx(0.1 * expected, rel=1e-9)
    assert y[-1] < 0.1 * 0.99


def test_gain_falling_with_level_makes_odd_harmonics(program, units, tmp_path):
    # gain 66 dB at zero, 60 dB at 0.65 V, the same for either sign of the output
    path = parameter_file(tmp_path, units, int1_inverse_gain_0=5e-4, int1_inverse_gain_2=1.2e-3,
                          int2_inverse_gain_0=5e-4, int2_inverse_gain_2=1.2e-3)
    y = model_bench.run_model(program, path, model_bench.thd_input(units), tmp_path)
    thd = model_bench.thd_from_output(y)
    assert -75 < thd < -60
    spectrum = np.abs(np.fft.fft(y[model_bench.THD_SETTLE:]))
    fundamental = model_bench.THD_CYCLES
    assert 20 * np.log10(spectrum[3 * fundamental] / spectrum[fundamental]) == pytest.approx(thd, abs=0.1)
    assert 20 * np.log10(spectrum[2 * fundamental] / spectrum[fundamental]) < -200

    ideal = model_bench.run_model(program, parameter_file(tmp_path, units), model_bench.thd_input(units), tmp_path)
    assert model_bench.thd_from_output(ideal) < thd - 100


# THIRD-ORDER MODE
def test_ideal_section_follows_the_charge_equations(program, units, units3, tmp_path):
    x = third_order_input(13, 3000)
    y = model_bench.run_model(program, parameter_file(tmp_path, units), x, tmp_path, order3=True)
    expected = synth.charge_run(x, units3, synth.branches3())[3]
    assert np.max(np.abs(y - expected)) < 1e-9 * np.max(np.abs(expected))


def test_ideal_section_matches_the_synthesis_at_a_tone(program, units, units3, tmp_path):
    samples, place, settle = 128, 7, 200
    n = np.arange(settle + samples)
    x = 0.3 * np.sin(2 * np.pi * place * n / samples)
    y = model_bench.run_model(program, parameter_file(tmp_path, units), x, tmp_path, order3=True)
    measured = np.fft.fft(y[settle:])[place] / np.fft.fft(x[settle:])[place]
    expected = synth.h_syn3(np.exp(2j * np.pi * place / samples), units3)
    assert abs(measured / expected - 1) < 1e-9


def test_ideal_section_passes_dc_without_inversion(program, units, units3, tmp_path):
    y = model_bench.run_model(program, parameter_file(tmp_path, units), np.full(300, 0.25), tmp_path, order3=True)
    expected = synth.h_syn3(1.0, units3).real
    assert expected > 0.9
    assert y[-1] == pytest.approx(0.25 * expected, rel=1e-9)


def test_int2_takes_its_third_order_units(mode_program, units, units3, tmp_path):
    x = third_order_input(17, 600)
    out, out3 = mode_run(mode_program, parameter_file(tmp_path, units), x, tmp_path, switch=0)
    v1, v2, held, v3 = synth.charge_run(x, units3, synth.branches3())
    assert np.max(np.abs(out - v2)) < 1e-9
    assert np.max(np.abs(out3 - v3)) < 1e-9
    assert np.max(np.abs(out - synth.charge_run(x, units)[1])) > 1e-2


def test_second_order_mode_leaves_out_and_rests_out3(mode_program, units, tmp_path):
    x = np.random.default_rng(19).uniform(-0.4, 0.4, 600)
    out, out3 = mode_run(mode_program, parameter_file(tmp_path, units), x, tmp_path, switch=-1)
    assert np.all(out3 == 0.0)
    assert np.max(np.abs(out - synth.charge_run(x, units)[1])) < 1e-9


def test_mode_change_settles_to_the_new_response(mode_program, units, units3, tmp_path):
    # order3 applied after 100 periods of second-order mode, then a steady tone
    n = np.arange(400)
    x = 0.3 * np.sin(2 * np.pi * 7 * n / 128)
    out, out3 = mode_run(mode_program, parameter_file(tmp_path, units), x, tmp_path, switch=100)
    assert np.all(out3[:100] == 0.0)
    assert np.max(np.abs(out[:100] - synth.charge_run(x[:100], units)[1])) < 1e-9
    steady = synth.charge_run(x, units3, synth.branches3())
    assert np.max(np.abs(out3[-128:] - steady[3][-128:])) < 1e-6
    assert np.max(np.abs(out[-128:] - steady[1][-128:])) < 1e-6


def test_section_gain_and_settling_follow_charge_conservation(program, units, units3, tmp_path):
    x = third_order_input(23, 2000)
    changes = {f"int{stage}_inverse_gain_0": 1e-3 for stage in (1, 2, 3)}
    changes.update({f"int{stage}_unsettled_0": 2e-3 for stage in (1, 2, 3)})
    y = model_bench.run_model(program, parameter_file(tmp_path, units, **changes), x, tmp_path, order3=True)
    assert np.max(np.abs(y - linear_reference(x, units3, 1e-3, 2e-3, section=True))) < 1e-9
    assert np.max(np.abs(y - synth.charge_run(x, units3, synth.branches3())[3])) > 1e-4


def test_section_runs_on_its_own_gain(program, units, units3, tmp_path):
    # only the section's OTA is finite, so a change in out3 but not in out shows its terms
    x = third_order_input(29, 400)
    path = parameter_file(tmp_path, units, int3_inverse_gain_0=1e-2)
    y = model_bench.run_model(program, path, x, tmp_path, order3=True)
    ideal = synth.charge_run(x, units3, synth.branches3())[3]
    assert np.max(np.abs(y - ideal)) > 1e-4
    second = model_bench.run_model(program, path, x, tmp_path)
    assert np.max(np.abs(second - synth.charge_run(x, units)[1])) < 1e-9


def test_ideal_third_order_figures(program, units, units3, tmp_path):
    figures = model_bench.third_order_figures(program, parameter_file(tmp_path, units), units3, tmp_path)
    assert figures["f3db3_mhz"] == pytest.approx(synth.corner_frequency3(units3) / 1e6, rel=1e-4)
    assert figures["thd3_db"] < -200


def test_ideal_parameters_need_the_shared_units(units, units3):
    with pytest.raises(model_bench.ModelError):
        model_bench.ideal_parameters(units, {**units3, "D": units["D"] + 1})


# PARAMETER FILE
def test_parameter_file_round_trip(tmp_path, units):
    path = parameter_file(tmp_path, units, int2_unsettled_1=3.5e-4)
    assert model_bench.read_parameters(path)["int2_unsettled_1"] == 3.5e-4


@pytest.mark.parametrize("edit", ["drop", "garble", "unknown", "twice", "section"])
def test_model_stops_on_a_bad_parameter_file(program, units, tmp_path, edit):
    path = parameter_file(tmp_path, units)
    lines = path.read_text().splitlines()
    if edit == "drop":
        lines = [line for line in lines if not line.startswith("int2_unsettled_1")]
    elif edit == "garble":
        lines = [line.replace("int1_inverse_gain_0 0", "int1_inverse_gain_0") for line in lines]
    elif edit == "unknown":
        lines.append("int4_inverse_gain_0 0")
    elif edit == "section":
        lines = [line for line in lines if not line.startswith("Q1 ")]
    else:
        lines.append("G 16")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(program, path, np.zeros(10), tmp_path)
    with pytest.raises(model_bench.ModelError):
        model_bench.read_parameters(path)


def test_model_stops_without_a_parameter_file(program, tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(program, tmp_path / "none.params", np.zeros(10), tmp_path)


# MODEL OUTPUT
def write_record(path, rows):
    path.write_text("".join(f"{row}\n" for row in rows))
    return path


def test_record_reads_both_columns(tmp_path):
    path = write_record(tmp_path / "y.txt", ["0.1 0.2", "-0.3 4e-1"])
    x, y = model_bench.read_record(path, 2)
    assert list(x) == [0.1, -0.3] and list(y) == [0.2, 0.4]


@pytest.mark.parametrize("rows", [["0.1 0.2", "0.3"], ["0.1 0.2", "0.3 x"], ["0.1 0.2"], ["0.1 0.2", "0.3 nan"]])
def test_record_rejects_a_garbled_or_short_output(tmp_path, rows):
    with pytest.raises(model_bench.ModelError):
        model_bench.read_record(write_record(tmp_path / "y.txt", rows), 2)


def test_record_rejects_a_missing_output(tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_bench.read_record(tmp_path / "none.txt", 2)


# DATASHEET
def test_datasheet_of_the_ideal_model_is_the_synthesis(units, tmp_path):
    path = parameter_file(tmp_path, units)
    figures = model_bench.datasheet(path, tmp_path / "sheet")
    table = np.genfromtxt(tmp_path / "sheet" / "response.csv", delimiter=",", names=True, skip_header=1)
    assert table["frequency_hz"][0] == pytest.approx(10e3) and table["frequency_hz"][-1] == pytest.approx(5e6)
    assert np.max(np.abs(table["magnitude_db"] - table["synthesis_db"])) < 1e-6
    assert np.max(np.abs(table["phase_deg"] - table["synthesis_phase_deg"])) < 1e-6
    spectrum = np.genfromtxt(tmp_path / "sheet" / "spectrum.csv", delimiter=",", names=True, skip_header=1)
    peak = int(np.argmax(spectrum["amplitude_dbv"]))
    assert peak == model_bench.THD_CYCLES
    assert spectrum["amplitude_dbv"][peak] == pytest.approx(20 * np.log10(0.4), abs=1e-3)
    assert figures["thd_db"] < -200
