"""Recorded runs of the fitted model: the code-stepped chirp, THD against input level and the input noise of every code."""

import argparse
import datetime
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import loop, model_fit, noise, tone
from .model_bench import ROOT, simulate, tree_commit
from .waves import MeasurementError, column, read_table

CORNERS = ("typical", "slow_cold", "fast_hot")
FIT_FOLDER = ROOT / "build" / "model"
START_HZ, STOP_HZ, DURATION_S, LEVEL_VRMS = 100.0, 4e3, 8.4, 0.08
MARGINS = (1, 2)
EDGE_S = 1e-6
WINDOW_S = 20e-3
SETTLE_S = 50e-3
THD_LEVELS_MV = (20, 40, 80, 100, 115, 130, 160)
NOISE_POINTS_HZ = (100.0, 1e3, 4e3)
RECORD_FILES = ("doc/chirp.md", "doc/chirp.png", "doc/model_thd.md", "doc/model_noise.md")


def chirp_frequency(time):
    return START_HZ * (STOP_HZ / START_HZ) ** (np.asarray(time, float) / DURATION_S)


def chirp_phase(time):
    """Phase of sin() for a log chirp from START_HZ to STOP_HZ over DURATION_S."""
    rate = math.log(STOP_HZ / START_HZ) / DURATION_S
    return 2 * math.pi * START_HZ / rate * (np.exp(rate * np.asarray(time, float)) - 1)


def code_rises(bandwidths, margin):
    """Time at which each code pin rises, None for a pin that stays low: pin i is high once no code up to i
    has a bandwidth of margin times the tone, so the code is the lowest that has, and 15 where none has."""
    bandwidths = np.asarray(bandwidths, float)
    if bandwidths.shape != (16,) or np.any(np.diff(bandwidths) <= 0):
        raise MeasurementError("the code's bandwidths must rise with the code, one for each of the 16 codes")
    rate = math.log(STOP_HZ / START_HZ) / DURATION_S
    rises = []
    for pin in range(15):
        # the pin goes high when margin * f(t) passes the bandwidth of code pin
        when = math.log(bandwidths[pin] / (margin * START_HZ)) / rate
        rises.append(max(when, 0.0) if when < DURATION_S else None)
    return rises


def code_at(time, rises):
    time = np.asarray(time, float)
    return sum((time >= rise).astype(int) for rise in rises if rise is not None)


def code_sources(rises, vdl):
    """PWL sources on the model's code pins a0 to a14, with the select inputs a15 and a16 low."""
    lines = []
    for pin, rise in enumerate(rises):
        if rise is None:
            lines.append(f"Va{pin} a{pin} 0 0")
        elif rise == 0:
            lines.append(f"Va{pin} a{pin} 0 {vdl:g}")
        else:
            lines.append(f"Va{pin} a{pin} 0 pwl(0 0 {rise:.9g} 0 {rise + EDGE_S:.9g} {vdl:g})")
    return "\n".join(lines + ["Va15 a15 0 0", "Va16 a16 0 0"]) + "\n"


def tone_gain(time, out, start, stop, level_vrms=LEVEL_VRMS):
    """Gain in dB of the chirp through out over [start, stop), fitted on the chirp's own phase."""
    grid, wave = tone.uniform(time, out, start, stop, max(64, int((stop - start) * chirp_frequency(stop) * 32)))
    phase = chirp_phase(grid)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return 20 * math.log10(math.hypot(cosine, sine) / (level_vrms * math.sqrt(2)))


def chirp_figures(time, out, supply_current, top_current):
    """Mean supply current over the top code's, and the mean and worst gain loss against 20 dB over windows of the run."""
    if top_current <= 0:
        raise MeasurementError("the top code's supply current is not positive")
    starts = np.arange(SETTLE_S, time[-1] - WINDOW_S, WINDOW_S)
    if len(starts) < 2:
        raise MeasurementError("the run is too short for the chirp windows")
    losses = np.array([20.0 - tone_gain(time, out, start, start + WINDOW_S) for start in starts])
    _, current = tone.uniform(time, supply_current, SETTLE_S, float(time[-1]), 100000)
    worst = int(np.argmax(losses))
    return {"fraction": float(np.mean(current)) / top_current, "mean_loss_db": float(np.mean(losses)),
            "worst_loss_db": float(losses[worst]), "worst_hz": float(chirp_frequency(starts[worst] + WINDOW_S / 2))}


def read_corner(corner):
    """The fitted parameters of a corner and the lines of its header that set vdd, vdl and temperature."""
    folder = FIT_FOLDER / corner
    card, header = folder / "model_card.sp", folder / "header.spice"
    if not card.is_file() or not header.is_file():
        raise MeasurementError(f"{folder}: no fit; run make build/model/{corner}/model_card.sp")
    settings = [line for line in header.read_text().splitlines() if re.match(r"\.(param|temp)\b", line)]
    values = dict(re.findall(r"\.param (\w+)=(\S+)", "\n".join(settings)))
    if "vdd" not in values or "vdl" not in values:
        raise MeasurementError(f"{header}: no vdd or vdl")
    return folder, model_fit.read_model_card(card.read_text()), settings, float(values["vdd"]), float(values["vdl"])


def fit_commits(corners):
    """The commit named in each corner's model card; a card that names none fails, since its age is unknown."""
    commits = {}
    for corner in corners:
        card = FIT_FOLDER / corner / "model_card.sp"
        if not card.is_file():
            raise MeasurementError(f"{card.parent}: no fit; run make build/model/{corner}/model_card.sp")
        try:
            commits[corner] = model_fit.card_commit(card.read_text())
        except MeasurementError as error:
            raise MeasurementError(f"{card}: {error}") from None
    return commits


def prepare(corner):
    folder, parameters, settings, vdd, vdl = read_corner(corner)
    osdi = ROOT / "build" / "astmic.osdi"
    if not osdi.is_file():
        raise MeasurementError(f"{osdi}: not built; run make")
    shutil.copyfile(osdi, folder / "astmic.osdi")
    (folder / "corner.sp").write_text("\n".join(settings) + "\n")
    return folder, parameters, vdd, vdl


def bandwidths(parameters):
    return [model_fit.code_bandwidth(parameters, code) for code in model_fit.CODES]


def chirp(corners):
    results = {}
    for corner in corners:
        folder, parameters, _, vdl = prepare(corner)
        widths = bandwidths(parameters)
        top_current = parameters["iq"][15] + 0.25e-6
        for margin in MARGINS:
            rises = code_rises(widths, margin)
            (folder / "chirp_code.sp").write_text(code_sources(rises, vdl))
            simulate(folder, "model_chirp")
            table = read_table(folder / "chirp.txt")
            time, current = column(table, "time", "chirp"), -column(table, "i(vvdd)", "chirp")
            figures = chirp_figures(time, column(table, "v(out)", "chirp"), current, top_current)
            figures |= {"bandwidths": widths, "rises": rises, "time": time[::50], "current": current[::50]}
            results[corner, margin] = figures
            print(f"{corner} m={margin}: current fraction {figures['fraction']:.3f}, gain loss mean {figures['mean_loss_db']:.2f} dB, "
                  f"worst {figures['worst_loss_db']:.2f} dB at {figures['worst_hz']:.0f} Hz, f(15) {widths[15]:.0f} Hz")
    return results


def chirp_plot(results, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5.5), dpi=80)
    time = np.linspace(0, DURATION_S, 2000)
    axes[0].semilogy(time, chirp_frequency(time), color="black")
    axes[0].set_ylabel("tone (Hz)")
    for margin in MARGINS:
        figures = results[corner, margin]
        axes[1].step(time, code_at(time, figures["rises"]), where="post", label=f"m = {margin}")
        axes[2].plot(figures["time"], figures["current"] * 1e6, label=f"m = {margin}")
    axes[1].set_ylabel("code")
    axes[1].legend(loc="lower right")
    axes[2].set_ylabel("vdd current (uA)")
    axes[2].set_xlabel("time (s)")
    axes[0].set_title(f"Model through the chirp at {corner.replace('_', ' ')}")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def changed_files(root=ROOT):
    """Tracked files with uncommitted changes, relative to the tree."""
    done = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"git status failed in {root}: {done.stderr.strip()}")
    return {line[3:] for line in done.stdout.splitlines()}


def commit():
    # The records' own files are left out of the dirty mark, because one record's output would mark every later one.
    name = tree_commit()
    if name is None:
        raise MeasurementError("git can't name the commit that runs this record")
    if name.endswith("-dirty") and not changed_files() - set(RECORD_FILES):
        name = name.removesuffix("-dirty")
    return name


def run_line(command, fits):
    """When and from which commit the record was made, and the commit of each corner's fit."""
    names = list(fits.values())
    if len(set(names)) == 1:
        where = "every corner" if len(names) > 1 else next(iter(fits))
        fitted = f"the model fitted at commit {names[0]} at {where}"
    else:
        fitted = "the model fitted at commits " + ", ".join(f"{name} ({corner})" for corner, name in fits.items())
    return f"Made on {datetime.date.today().isoformat()} from commit {commit()} by `{command}`, with {fitted}."


def chirp_document(results, corners, command, fits):
    lines = ["# Model through a code-stepped chirp", "",
             "The fitted Verilog-A model of each corner is driven with a log chirp from 100 Hz to 4 kHz over 8.4 s at 80 mVrms "
             "through the 2.2 kohm source. The code pins follow the tone by a PWL, so that the code is the lowest whose "
             "bandwidth f(k) at that corner is at least m times the tone's instantaneous frequency, and 15 where no code's is. "
             "The bandwidth f(k) is the model's own -3 dB frequency against its gain at 20 Hz.", "",
             "The current fraction is the mean vdd current over the run, the reference current included, over that at the top code. "
             f"The gain loss is 20 dB less the tone's gain, fitted on the chirp's phase in windows of {WINDOW_S * 1e3:g} ms after the first "
             f"{SETTLE_S * 1e3:g} ms. Once the tone passes f(15)/m, the code stays at 15 and the loss grows to the end of "
             "the chirp, which is where the worst loss falls wherever f(15)/m is under 4 kHz.", "",
             "## Results", "",
             "| Corner | m | f(15) (Hz) | Current fraction | Mean gain loss (dB) | Worst gain loss (dB) | Tone at the worst (Hz) |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for margin in MARGINS:
            figures = results[corner, margin]
            lines.append(f"| {corner} | {margin} | {figures['bandwidths'][15]:.0f} | {figures['fraction']:.3f} | "
                         f"{figures['mean_loss_db']:.2f} | {figures['worst_loss_db']:.2f} | {figures['worst_hz']:.0f} |")
    lines += ["", "![Tone, code and vdd current against time at the typical corner](chirp.png)", "",
              "## Run", "", run_line(command, fits), ""]
    return "\n".join(lines)


def thd(corners):
    rows = []
    for corner in corners:
        folder, *_ = prepare(corner)
        simulate(folder, "model_thd")
        for code, frequency, periods in ((15, 1e3, 4), (0, 100.0, 3)):
            for millivolts in THD_LEVELS_MV:
                table = read_table(folder / f"thd_{code}_{millivolts}.txt")
                value = tone.thd(column(table, "time", "thd"), column(table, "v(out)", "thd"), frequency, periods)
                rows.append((corner, code, frequency, millivolts, value))
                print(f"{corner} code {code} {frequency:g} Hz {millivolts} mVrms: THD {value:.4g}%")
    return rows


def noise_record(corners):
    rows = []
    for corner in corners:
        folder, parameters, *_ = prepare(corner)
        widths = bandwidths(parameters)
        simulate(folder, "model_noise")
        for code in model_fit.CODES:
            table = read_table(folder / f"noise_{code}.txt")
            frequency, density = column(table, "frequency", "noise").real, column(table, "inoise_spectrum", "noise").real
            points = [10 ** loop.at_frequency(frequency, np.log10(density), point) for point in NOISE_POINTS_HZ]
            voice = noise.integrated(frequency, density, 20.0, 4e3)
            own = noise.integrated(frequency, density, 20.0, min(widths[code], frequency[-1]))
            rows.append((corner, code, points, voice, own, widths[code]))
            print(f"{corner} code {code}: {voice * 1e6:.2f} uVrms from 20 Hz to 4 kHz, {own * 1e6:.2f} uVrms to {widths[code]:.0f} Hz")
    return rows


def thd_document(rows, command, fits):
    lines = ["# Model THD against input level", "",
             "The fitted Verilog-A model of each corner is driven through the 2.2 kohm source with 5 pF on out and 10 pF on the "
             "test pin. Code 15 takes a 1 kHz tone and code 0 a 100 Hz tone, inside the bandwidth of code 0 at every corner. "
             "THD is taken over the last whole periods of the run. The model's only nonlinearity is the smooth clip at the "
             "output swing, so these figures show where clipping starts and not the input quad's distortion, which the thd "
             "testbench gives. Figures under 0.0001% are the simulator's floor.", "",
             "## Results", "",
             "| Corner | Code | Tone (Hz) | " + " | ".join(f"{level} mVrms" for level in THD_LEVELS_MV) + " |",
             "|---|---|---|" + "---|" * len(THD_LEVELS_MV)]
    keys = list(dict.fromkeys((corner, code, frequency) for corner, code, frequency, _, _ in rows))
    for corner, code, frequency in keys:
        values = [value for row_corner, row_code, _, _, value in rows if (row_corner, row_code) == (corner, code)]
        lines.append(f"| {corner} | {code} | {frequency:g} | " + " | ".join(f"{value:.3g}%" if value >= 1e-4 else "< 0.0001%" for value in values) + " |")
    lines += ["", "## Run", "", run_line(command, fits), ""]
    return "\n".join(lines)


def noise_document(rows, command, fits):
    lines = ["# Model input noise of every code", "",
             "The fitted Verilog-A model of each corner runs .noise with the 2.2 kohm source at every code. The table gives "
             "the input-referred density, the source included, and the noise integrated from 20 Hz to 4 kHz and from 20 Hz "
             "to the code's own bandwidth f(k), the model's -3 dB frequency. Above f(k) the model keeps its fitted white "
             "density at the input, while the feedback network's noise falls there in the transistors, so the 20 Hz to 4 kHz "
             "figures of the low codes read high. The own-band figures are the ones to compare with the noise testbench.", "",
             "## Results", "",
             "| Corner | Code | " + " | ".join(f"{point:g} Hz (nV/rtHz)" for point in NOISE_POINTS_HZ) +
             " | 20 Hz to 4 kHz (uVrms) | Own band (uVrms) | f(k) (Hz) |",
             "|---|---|" + "---|" * (len(NOISE_POINTS_HZ) + 3)]
    for corner, code, points, voice, own, width in rows:
        lines.append(f"| {corner} | {code} | " + " | ".join(f"{value * 1e9:.1f}" for value in points) +
                     f" | {voice * 1e6:.2f} | {own * 1e6:.2f} | {width:.0f} |")
    lines += ["", "## Run", "", run_line(command, fits), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.records", description="Recorded runs of the fitted model.")
    parser.add_argument("record", choices=["chirp", "thd", "noise"])
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners with a fit in build/model")
    parser.add_argument("--document", type=Path, help="the markdown record to write")
    parser.add_argument("--plot", type=Path, help="chirp: the picture to write")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    command = {"chirp": "make chirp", "thd": "make thd_record", "noise": "make noise_record"}[args.record]
    try:
        if unknown := [corner for corner in corners if corner not in CORNERS]:
            raise MeasurementError(f"unknown corner {', '.join(unknown)}")
        fits = fit_commits(corners)
        if args.record == "chirp":
            results = chirp(corners)
            if args.plot:
                chirp_plot(results, corners[0], args.plot)
            text = chirp_document(results, corners, command, fits)
        elif args.record == "thd":
            text = thd_document(thd(corners), command, fits)
        else:
            text = noise_document(noise_record(corners), command, fits)
        if args.document:
            args.document.write_text(text)
    except MeasurementError as error:
        parser.exit(1, f"Error: {args.record}: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
