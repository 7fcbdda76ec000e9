"""The datasheet's curves, drawn from signoff runs into doc/*.png."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches import model as model_bench  # noqa: E402
from model import dac, loop, spectrum  # noqa: E402
from tools import figures  # noqa: E402

DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
CONVERSION = re.compile(r"^conversion\s+(\d+): code\s+(\d+), model\s+(\d+), model one step\s+(\d+), ramp\s+(\S+)$")
SIZE = (5.5, 3.2)


def find(runs, bench, point, name):
    """The first of the run folders that holds bench/point/name."""
    for run in runs:
        path = pathlib.Path(run) / "spec" / bench / point / name
        if path.exists():
            return path
    raise figures.FigureError(f"no run of {bench} at {point} with {name} in {', '.join(map(str, runs))}")


def save(figure, name, source):
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)
    print(f"plots: doc/{name}")


# model

def worst_corner(runs):
    sndr = {}
    for corner in CORNERS:
        printed = figures.read_log(find(runs, "model", corner, "command.log"))
        sndr[corner] = figures.values_of(printed, "sndr")[0]
    return figures.worst_sample(sndr, higher_is_worse=False)


def model_spectrum(runs):
    corner, sndr = worst_corner(runs)
    params = loop.load(find(runs, "model", corner, "parameters.json"))
    codes = np.load(find(runs, "model", corner, "worst_draw.npy"))
    record = (codes - dac.MID_CODE) * params.lsb
    power = spectrum.power_spectrum(record)
    # a full-scale sine (1 V amplitude) reads 0 dBFS through the same window
    full = spectrum.power_spectrum(spectrum.tone(spectrum.POINTS, amplitude=1.0)).max()
    frequency = np.fft.rfftfreq(spectrum.POINTS, 1 / spectrum.RATE)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full), linewidth=0.6)
    axes.axvline(spectrum.BAND, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS (Hann window)")
    axes.set_title(f"Model output, worst of 50 draws at {corner}: SNDR {sndr:.1f} dB", fontsize=9)
    axes.set_ylim(-160, 5)
    axes.grid(True, linewidth=0.3)
    save(figure, "model_spectrum.png", f"model, parameters from the block runs at {corner}")


def model_amplitude(runs, draws=10):
    corner, _ = worst_corner(runs)
    params = loop.load(find(runs, "model", corner, "parameters.json"))
    # up to full scale, where the swing limits and the overload rule take over
    levels = np.append(np.arange(-70, -4, 5.0), [-3.0, -2.0, -1.0, -0.5, 0.0])
    length = spectrum.SETTLE + spectrum.POINTS
    worst, median = [], []
    for level in levels:
        dac_rng, noise_rng = (np.random.default_rng([model_bench.BASE_SEED, 0, 1]),
                              np.random.default_rng([model_bench.BASE_SEED, 0, 2]))
        arrays = dac.drawn(params.unit_capacitance, params.unit_area, params.top_parasitic, dac_rng, draws,
                           params.fall_units, params.rise_units, params.dummy_units)
        errors = loop.thermal(params, noise_rng, draws, length)
        vin = spectrum.tone(length, amplitude=10 ** (level / 20))
        slope = spectrum.tone_slope(length, amplitude=10 ** (level / 20))
        codes, _ = loop.run(vin, params, arrays, errors, slope=slope)
        sndr, _ = spectrum.figures((codes[:, spectrum.SETTLE:] - dac.MID_CODE) * params.lsb)
        worst.append(np.min(sndr))
        median.append(np.median(sndr))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, worst, "o-", markersize=3, label=f"worst of {draws} draws")
    axes.plot(levels, median, "s--", markersize=3, label="median")
    axes.axhline(66, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 31.25 kHz (dB)")
    axes.set_title(f"Model at {corner}, tone at {spectrum.TONE:.0f} Hz", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(figure, "model_sndr_amplitude.png", f"model, parameters from the block runs at {corner}")


def model_frequency(runs):
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]), sharex=True)
    for corner in CORNERS:
        sweep = model_bench.read_sweep(find(runs, "model", corner, model_bench.SWEEP_FILE))
        kilohertz = sweep["frequency_hz"] / 1e3
        line, = left.plot(kilohertz, sweep["sndr_db"], "o-", markersize=3, label=corner)
        right.plot(kilohertz, sweep["sfdr_db"], "o-", markersize=3, color=line.get_color(), label=corner)
        right.plot(kilohertz, sweep["sfdr_without_lag_db"], ":", color=line.get_color(), linewidth=0.8)
    left.axhline(66, color="0.5", linestyle=":", linewidth=0.8)
    right.axhline(75, color="0.5", linestyle=":", linewidth=0.8)
    left.set_ylabel("SNDR in 31.25 kHz (dB)")
    right.set_ylabel("SFDR in band (dB)")
    for axes in (left, right):
        axes.set_xlabel("Input frequency (kHz)")
        axes.set_xlim(0, spectrum.BAND / 1e3)
        axes.grid(True, linewidth=0.3)
    left.legend(fontsize=7)
    right.set_title("dotted: without the track lag", fontsize=8)
    figure.suptitle("Model, -1 dBFS tone, worst draw's DAC at each corner", fontsize=9)
    save(figure, "model_sndr_frequency.png", "model, parameters from the block runs at each corner")


# transistors

def ramp_codes(runs, corner="tt"):
    path = find(runs, "adc", corner, "command.log")
    rows = [CONVERSION.match(line) for line in path.read_text().splitlines()]
    rows = [row for row in rows if row]
    if len(rows) != 20:
        raise figures.FigureError(f"{path}: {len(rows)} conversion lines, not 20")
    number = np.array([int(row[1]) for row in rows])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(number, [float(row[5]) for row in rows], "k-", linewidth=0.8, label="input (ideal code)")
    axes.step(number, [int(row[2]) for row in rows], where="mid", label="transistor codes")
    axes.plot(number, [int(row[3]) for row in rows], "x", markersize=5, label="model, free-running")
    axes.axvspan(0.5, 4.5, color="0.9")
    axes.set_xlabel("Conversion after reset")
    axes.set_ylabel("Code")
    axes.set_title(f"8 LSB ramp at {corner}, whole converter on transistors", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(figure, "adc_ramp_tt.png", "transistors, amp_core extracted, other blocks schematic")


def amp_gain(runs, samples=20):
    figure, axes = plt.subplots(figsize=SIZE)
    for position, corner in enumerate(CORNERS):
        nominal = figures.values_of(figures.read_log(find(runs, "amp_gain", corner, "run.log")), "gain")
        axes.plot([position - 0.12] * len(nominal), nominal, "o", color="C0",
                  label="no mismatch" if position == 0 else None)
        spread = []
        for sample in range(1, samples + 1):
            try:
                log = find(runs, "amp_gain", f"{corner}_sample_{sample}", "run.log")
            except figures.FigureError:
                continue
            spread += figures.values_of(figures.read_log(log), "gain")
        if spread:
            axes.plot([position + 0.12] * len(spread), spread, "_", color="C1", markersize=10,
                      label=f"{samples} mismatch samples" if position == 0 else None)
    axes.axhspan(12, 24, color="C2", alpha=0.1)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("Gain (V/V)")
    axes.set_ylim(10, 26)
    axes.set_title("Residue amplifier gain, both signs, against the row's 12 to 24", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(figure, "amp_gain_corners.png", "transistors, amp_core extracted")


# drawn blocks and the size of their pictures
PICTURES = {"amp_core": "1000x660", "comparator": "360x600"}


def layout():
    env = dict(os.environ)
    kit = pathlib.Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
    env["KLAYOUT_PATH"] = str(kit)
    for cell, size in PICTURES.items():
        subprocess.run(["klayout", "-zz", "-rd", f"cell={cell}", "-rd", f"size={size}", "-r", "layout/picture.py"],
                       cwd=ROOT, env=env, check=True)
        print(f"plots: doc/{cell}_layout.png")


CURVES = {"model_spectrum": model_spectrum, "model_amplitude": model_amplitude,
          "model_frequency": model_frequency, "ramp_codes": ramp_codes, "amp_gain": amp_gain}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=pathlib.Path,
                        help="signoff output folders, searched in order (each holds spec/BENCH/POINT)")
    parser.add_argument("--only", choices=sorted(CURVES),
                        help="draw this curve alone (default: every curve and the layout)")
    args = parser.parse_args()
    try:
        for name, curve in CURVES.items():
            if args.only in (None, name):
                curve(args.runs)
    except (figures.FigureError, loop.ParameterError, spectrum.SpectrumError, model_bench.SweepError, OSError,
            ValueError) as error:
        sys.exit(f"plots: {error}")
    if args.only is None:
        layout()


if __name__ == "__main__":
    main()
