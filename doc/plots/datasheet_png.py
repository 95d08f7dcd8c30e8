"""Datasheet plots from the files that make datasheet leaves in build/."""
import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from kelbiq import measure, model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
SIZE = (6.4, 3.6)


def read_csv(path):
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split(",")
    values = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    return {name: values[:, index] for index, name in enumerate(names)}


def transistor_points(run):
    """Tone gains of the model bench's transistor record at one corner."""
    case = json.loads((run / "record.json").read_text())
    data = measure.read_wrdata(run / "record.dat")
    x, y, _ = measure.held_samples(data, case)
    places = [case["passband_bin"], *case["corner_bins"]]
    frequency = np.array(places) / case["samples"] / case["period"]
    return frequency, np.array(model_bench.gains_db(x, y, places))


# MAGNITUDE
def response_plot(model_folder, runs, png):
    figure, (whole, corner_axes) = plt.subplots(1, 2, figsize=(9.0, 3.6), gridspec_kw={"width_ratios": [3, 2]})
    for corner in CORNERS:
        response = read_csv(model_folder / corner / "response.csv")
        frequency, gain = transistor_points(runs / corner)
        whole.semilogx(response["frequency_hz"], response["magnitude_db"], color=COLOURS[corner],
                       linewidth=1, label=f"model, {corner}")
        whole.semilogx(frequency, gain, "o", color=COLOURS[corner], markersize=4, fillstyle="none")
        corner_axes.plot(response["frequency_hz"] / 1e6, response["magnitude_db"], color=COLOURS[corner], linewidth=1)
        corner_axes.plot(frequency / 1e6, gain, "o", color=COLOURS[corner], markersize=4, fillstyle="none")
    response = read_csv(model_folder / "tt" / "response.csv")
    whole.semilogx(response["frequency_hz"], response["synthesis_db"], "k:", linewidth=1, label="H(z), rounded units")
    corner_axes.plot(response["frequency_hz"] / 1e6, response["synthesis_db"], "k:", linewidth=1)
    third = read_csv(model_folder / "tt" / "response3.csv")
    whole.semilogx(third["frequency_hz"], third["magnitude_db"], "k--", linewidth=1, label="model, third-order, tt")
    corner_axes.plot(third["frequency_hz"] / 1e6, third["magnitude_db"], "k--", linewidth=1)
    whole.set_xlabel("frequency (Hz)")
    corner_axes.set_xlabel("frequency (MHz)")
    for axes in (whole, corner_axes):
        axes.grid(True, which="both", linewidth=0.3)
    whole.set_ylabel("gain (dB)")
    whole.set_ylim(-60, 5)
    whole.legend(fontsize=7, title="circles: transistors, extracted INT1", title_fontsize=7)
    corner_axes.set_xlim(0.6, 1.4)
    corner_axes.set_ylim(-8, 0.5)
    corner_axes.set_title("around the corner", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


# SPECTRUM
def spectrum_plot(model_folder, corner, png):
    spectrum = read_csv(model_folder / corner / "spectrum.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(spectrum["frequency_hz"] / 1e6, np.maximum(spectrum["amplitude_dbv"], -200), linewidth=0.7)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("amplitude (dBV, differential)")
    axes.set_ylim(-200, 0)
    axes.set_title(f"model, {corner}: 4096 samples, 223 cycles at 544.43 kHz, 0.8 Vppd", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


# START-UP
def startup_plot(data_file, png):
    data = measure.read_wrdata(data_file)
    time = data["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    upper.plot(time, data["vdd"], label="vdd", linewidth=0.8)
    upper.plot(time, data["vcm_ref"], label="vcm source", linewidth=0.8)
    upper.plot(time, (data["outp"] + data["outn"]) / 2, label="output common mode", linewidth=0.8)
    upper.plot(time, (data["v1p"] + data["v1n"]) / 2, label="v1 common mode", linewidth=0.8)
    upper.set_ylabel("V")
    upper.legend(fontsize=7)
    upper.grid(True, linewidth=0.3)
    lower.plot(time, data["outp"] - data["outn"], label="outp - outn", linewidth=0.6)
    lower.plot(time, data["inp"] - data["inn"], label="inp - inn", linewidth=0.6)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V, differential")
    lower.legend(fontsize=7)
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots/datasheet_png.py")
    parser.add_argument("--model", type=pathlib.Path, default=pathlib.Path("build/model"))
    parser.add_argument("--startup", type=pathlib.Path,
                        default=pathlib.Path("build/datasheet/spec/startup_top/tt/startup.dat"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    arguments = parser.parse_args(argv)

    runs = arguments.model / "runs" / "spec" / "model"
    response_plot(arguments.model, runs, arguments.out / "response.png")
    spectrum_plot(arguments.model, "ss_hot", arguments.out / "thd_spectrum.png")
    startup_plot(arguments.startup, arguments.out / "startup.png")
    for name in ("response", "thd_spectrum", "startup"):
        print(f"wrote {arguments.out / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
